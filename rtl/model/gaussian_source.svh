// xorshift64* and Box-Muller, so that a seed gives the same draws in every simulator
class gaussian_source;

  longint unsigned state;
  bit  spare_valid;
  real spare;

  function new(longint unsigned seed);
    state = seed ^ 64'h9e3779b97f4a7c15;
    if (state == 0) state = 64'h2545f4914f6cdd1d;
    spare_valid = 0;
  endfunction

  function real uniform();
    longint unsigned mixed;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    mixed = state * 64'h2545f4914f6cdd1d;
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real normal();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979 * uniform();
    spare = radius * $sin(angle);
    spare_valid = 1;
    return radius * $cos(angle);
  endfunction

endclass
