class env_det_model;

  // follower as a source: venv = level + gain * (A - amplitude0) after the two poles, plus the ripple
  real level;
  real gain;
  real amplitude0;
  real tau1;
  real tau2;
  real ripple_per_volt;
  real ripple_phase;
  real carrier_freq;

  // follower output resistance into the venv node and the node's own capacitance
  real rout;
  real cnode;

  // input noise on the carrier peak, one-sided density, held for noise_step
  real noise_density;
  real noise_step;

  real amplitude;
  real noise;
  real stage1;
  real stage2;
  real venv;
  real cload;
  real now;

  function new();
    carrier_freq = 13.56e6;
    noise_density = 0.0;
    noise_step = 4.6e-9;
    noise = 0.0;
    cload = 0.0;
    now = 0.0;
  endfunction

  function real source_dc(real filtered);
    return level + gain * (filtered - amplitude0);
  endfunction

  function real ripple_at(real t);
    return ripple_per_volt * amplitude * $cos(4.0 * 3.14159265358979 * carrier_freq * t + ripple_phase);
  endfunction

  // settled state for a steady carrier, ripple and switched load left out
  function void settle(real peak, real t);
    amplitude = peak;
    stage1 = peak;
    stage2 = peak;
    venv = source_dc(peak);
    now = t;
  endfunction

  // exact step of the two poles and the venv node to time t, input held since the last step
  function real advance(real t);
    real span, tau3, u, a1, a2, b, c, e1, e2, e3, w, phase, start;
    real p1, p2, dc_part, exp_part, rip_re, rip_im, gain_re, gain_im, den, previous;
    span = t - now;
    if (span <= 0.0) return 0.0;
    previous = venv;
    tau3 = rout * (cnode + cload);

    // equal time constants make the closed form singular; a part in a thousand changes nothing else
    if (magnitude(tau3 - tau1) < 1e-3 * tau1 || magnitude(tau3 - tau2) < 1e-3 * tau2) tau3 = tau3 * 1.003;
    u = amplitude + noise;

    // first-order lags in cascade: stage2 = u + b e^-s/tau2 + c e^-s/tau1
    a1 = stage1 - u;
    c = a1 * tau1 / (tau1 - tau2);
    b = stage2 - u - c;
    e1 = $exp(-span / tau1);
    e2 = $exp(-span / tau2);
    e3 = $exp(-span / tau3);

    // venv follows the source through tau3; each exponential and the ripple have their own particular part
    p1 = c * tau1 / (tau1 - tau3);
    p2 = b * tau2 / (tau2 - tau3);
    w = 4.0 * 3.14159265358979 * carrier_freq;
    den = 1.0 + (w * tau3) ** 2;
    gain_re = 1.0 / den;
    gain_im = -w * tau3 / den;
    start = ripple_per_volt * amplitude;
    phase = w * now + ripple_phase;
    rip_re = start * (gain_re * $cos(phase) - gain_im * $sin(phase));
    dc_part = source_dc(u);
    exp_part = venv - dc_part - gain * (p1 + p2) - rip_re;
    phase = w * t + ripple_phase;
    rip_re = start * (gain_re * $cos(phase) - gain_im * $sin(phase));
    venv = dc_part + gain * (p1 * e1 + p2 * e2) + rip_re + exp_part * e3;

    stage1 = u + a1 * e1;
    stage2 = u + b * e2 + c * e1;
    now = t;
    return venv - previous;
  endfunction

  // charge sharing with a plate of capacitance c at voltage v; the node then carries it
  function real connect(real c, real v);
    real previous;
    previous = venv;
    venv = ((cnode + cload) * venv + c * v) / (cnode + cload + c);
    cload = cload + c;
    return venv - previous;
  endfunction

  function void disconnect(real c);
    cload = cload - c;
    if (cload < 1e-18) cload = 0.0;
  endfunction

  // charge q arriving on the node at once
  function real inject(real q);
    venv = venv + q / (cnode + cload);
    return q / (cnode + cload);
  endfunction

endclass
