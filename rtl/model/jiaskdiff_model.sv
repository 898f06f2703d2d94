`timescale 1ns / 1ps

module jiaskdiff_model (
  input  real        carrier,
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] thr,
  output logic       data,
  output logic       cal_done,
  output logic [4:0] trim1,
  output logic [4:0] trim2,
  output logic [4:0] trim3
);

  import jiaskdiff_model_pkg::*;

  typedef enum int {SaClose, SaOpen, SbClose, SbOpen, ScClose, ScOpen, Strobe, Decide,
                    SlotClkRise, SlotClkFall, Slot0Rise, Slot0Fall} edge_kind;

  localparam int MaxEdges = 40;

  env_det_model    env;
  sc_diff_model    diff [4];
  latch_comp_model comp [3];
  gaussian_source  noise_source;

  real   setting [string];
  bit    setting_used [string];
  bit    configured = 0;
  bit    noise_on = 0;
  real   vref;

  // phase_gen's edges in each of the four slots, as delays after the clk edge that starts the slot
  int       edge_count [4];
  real      edge_delay [4][MaxEdges];
  edge_kind edge_type  [4][MaxEdges];
  int       edge_unit  [4][MaxEdges];
  int       reset_sync_edges;
  real      reset_sync_delay;
  int       first_slot0_edges;
  real      slot_length;

  // phase_gen outputs and logic
  logic       slot_clk = 0;
  logic       slot0 = 0;
  logic       rst_sync_n = 1;
  logic [2:0] decision = '0;
  logic [2:0] pending = '0;
  logic [2:0] hold;
  logic       half;
  logic [4:0] trim_pos [3];
  logic [4:0] trim_neg [3];

  int  trace = 0;
  real last_input [3];
  int  strobes = 0;
  int  edges_after_release = 0;
  int  slot = 3;
  bit  running = 0;
  bit  busy = 0;
  real slot_started = 0.0;

  demod_logic logic_core (
    .slot_clk  (slot_clk),
    .rst_n     (rst_sync_n),
    .slot0     (slot0),
    .decision  (decision),
    .thr       (thr),
    .data      (data),
    .cal_done  (cal_done),
    .trim1     (trim1),
    .trim2     (trim2),
    .trim3     (trim3),
    .hold      (hold),
    .half      (half),
    .trim_pos1 (trim_pos[0]),
    .trim_neg1 (trim_neg[0]),
    .trim_pos2 (trim_pos[1]),
    .trim_neg2 (trim_neg[1]),
    .trim_pos3 (trim_pos[2]),
    .trim_neg3 (trim_neg[2])
  );

  // parameters: one "name value" pair a line, every name known and every known name given
  task automatic load(input string path);
    int file, count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "jiaskdiff_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "jiaskdiff_model: %s: unreadable line after '%s'", path, name);
      if (setting.exists(name)) $fatal(1, "jiaskdiff_model: %s: %s given twice", path, name);
      setting[name] = value;
      setting_used[name] = 0;
    end
    $fclose(file);
    configure();
  endtask

  function automatic real get(input string name);
    if (!setting.exists(name)) $fatal(1, "jiaskdiff_model: no parameter %s", name);
    setting_used[name] = 1;
    return setting[name];
  endfunction

  function automatic void add_edge(input string name, input edge_kind kind, input int unit);
    int at, index;
    real delay;
    at = int'(get({name, "_slot"}));
    delay = get({name, "_delay"});
    if (at < 0 || at > 3) $fatal(1, "jiaskdiff_model: %s_slot is %0d", name, at);
    if (delay < 0.0 || delay >= 0.9 * slot_length)
      $fatal(1, "jiaskdiff_model: %s_delay %g s does not fit its slot", name, delay);
    index = edge_count[at];
    while (index > 0 && edge_delay[at][index - 1] > delay) begin
      edge_delay[at][index] = edge_delay[at][index - 1];
      edge_type[at][index] = edge_type[at][index - 1];
      edge_unit[at][index] = edge_unit[at][index - 1];
      index--;
    end
    edge_delay[at][index] = delay;
    edge_type[at][index] = kind;
    edge_unit[at][index] = unit;
    edge_count[at]++;
  endfunction

  function automatic void configure();
    string unit;
    env = new();
    env.level = get("env_level");
    env.gain = get("env_gain");
    env.amplitude0 = get("env_amplitude0");
    env.tau1 = get("env_tau1");
    env.tau2 = get("env_tau2");
    env.ripple_per_volt = get("env_ripple_per_volt");
    env.ripple_phase = get("env_ripple_phase");
    env.carrier_freq = get("env_carrier_freq");
    env.rout = get("env_rout");
    env.cnode = get("env_cnode");
    env.noise_step = get("env_noise_step");
    vref = get("vref");
    slot_length = 0.5 / env.carrier_freq;

    for (int d = 0; d < 4; d++) begin
      unit = $sformatf("diff%0d", d + 1);
      diff[d] = new();
      diff[d].cs = get({unit, "_cs"});
      diff[d].cplate = get({unit, "_cplate"});
      diff[d].cout = get({unit, "_cout"});
      diff[d].vref = vref;
      diff[d].pedestal_hold = d < 3 ? get({unit, "_pedestal_hold"}) : 0.0;
      diff[d].pedestal_receive = d < 3 ? get({unit, "_pedestal_receive"}) : 0.0;
    end
    for (int c = 0; c < 3; c++) begin
      unit = $sformatf("comp%0d", c + 1);
      comp[c] = new();
      comp[c].offset = get({unit, "_offset"});
      comp[c].lsb = get({unit, "_lsb"});
      comp[c].half_unit = get({unit, "_half_unit"});
      comp[c].noise_rms = get({unit, "_noise_rms"});
    end

    for (int s = 0; s < 4; s++) edge_count[s] = 0;
    for (int d = 0; d < 4; d++) begin
      add_edge($sformatf("edge_sa%0d_close", d + 1), SaClose, d);
      add_edge($sformatf("edge_sa%0d_open", d + 1), SaOpen, d);
      add_edge($sformatf("edge_sb%0d_close", d + 1), SbClose, d);
      add_edge($sformatf("edge_sb%0d_open", d + 1), SbOpen, d);
      add_edge($sformatf("edge_sc%0d_close", d + 1), ScClose, d);
      add_edge($sformatf("edge_sc%0d_open", d + 1), ScOpen, d);
    end
    for (int c = 0; c < 3; c++) begin
      add_edge($sformatf("edge_lat%0d_rise", c + 1), Strobe, c);
      add_edge($sformatf("edge_dec%0d", c + 1), Decide, c);
    end
    for (int s = 0; s < 4; s++) begin
      add_edge($sformatf("edge_slot_clk_rise%0d", s), SlotClkRise, s);
      add_edge($sformatf("edge_slot_clk_fall%0d", s), SlotClkFall, s);
    end
    add_edge("edge_slot0_rise", Slot0Rise, 0);
    add_edge("edge_slot0_fall", Slot0Fall, 0);
    reset_sync_edges = int'(get("reset_sync_edges"));
    reset_sync_delay = get("reset_sync_delay");
    first_slot0_edges = int'(get("first_slot0_edges"));

    foreach (setting_used[name])
      if (!setting_used[name]) $fatal(1, "jiaskdiff_model: unknown parameter %s", name);
    configured = 1;
  endfunction

  // input noise on the carrier peak (V^2/Hz, one-sided) and the comparators' own noise
  function automatic void set_noise(input real density, input bit comparators, input longint unsigned seed);
    noise_source = new(seed);
    env.noise_density = density;
    env.noise = 0.0;
    noise_on = comparators;
  endfunction

  function automatic void trace_to(input string path);
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "jiaskdiff_model: cannot write %s", path);
  endfunction

  // inside a function, verilator 5.046 drops the fraction of realtime times 1e-9; a division keeps it
  function automatic real seconds();
    return $realtime / 1.0e9;
  endfunction

  // the venv node to now; connected plates, and the outputs that float on them, follow it
  function automatic void advance();
    void'(env.advance(seconds()));
    follow();
  endfunction

  function automatic void follow();
    for (int d = 0; d < 4; d++)
      if (diff[d].plate_on) diff[d].move_plate(env.venv);
  endfunction

  function automatic int applied_trim(input int channel);
    return int'(trim_pos[channel]) - int'(trim_neg[channel]);
  endfunction

  function automatic void switch_edge(input edge_kind kind, input int unit);
    sc_diff_model d;
    real step, load_before;
    d = diff[unit];
    advance();
    case (kind)
      SaClose, SbClose: begin
        if (kind == SbClose) begin
          d.held = unit < 3 && hold[unit];
          if (d.held) return;
        end
        if (!d.plate_on) begin
          void'(env.connect(d.load(), d.plate));
          follow();
          d.move_plate(env.venv);
          d.plate_on = 1;
        end
      end
      SaOpen, SbOpen:
        if (d.plate_on) begin
          env.disconnect(d.load());
          d.plate_on = 0;
        end
      ScClose:
        if (!d.out_held) begin
          if (d.plate_on) begin
            env.disconnect(d.load());
            step = d.cs * (vref - d.out);
            d.out = vref;
            d.out_held = 1;
            env.cload = env.cload + d.load();
            void'(env.inject(step));
            follow();
          end else begin
            d.hold_output_floating();
          end
        end
      ScOpen:
        if (d.out_held) begin
          load_before = d.load();
          d.out_held = 0;
          if (d.plate_on) env.cload = env.cload - load_before + d.load();
        end
      default: ;
    endcase
  endfunction

  function automatic void strobe(input int channel);
    real vin, noise;
    advance();
    vin = diff[channel].input_at_strobe();
    noise = noise_on ? comp[channel].noise_rms * noise_source.normal() : 0.0;
    pending[channel] = comp[channel].decide(vin, applied_trim(channel), half, noise);
    last_input[channel] = vin;
    strobes++;
    if (trace != 0)
      $fwrite(trace, "strobe %0d %.6e %.6e %0d %0d\n", channel + 1, seconds(), vin, pending[channel], hold[channel]);
  endfunction

  // every edge of the slot, in order; the last lies well inside the slot
  task automatic run_slot(input int at);
    real start, wait_ns;
    start = $realtime;
    for (int index = 0; index < edge_count[at]; index++) begin
      wait_ns = start + edge_delay[at][index] * 1e9 - $realtime;
      if (wait_ns > 0.0) #(wait_ns);
      case (edge_type[at][index])
        Strobe:      strobe(edge_unit[at][index]);
        Decide:      decision[edge_unit[at][index]] = pending[edge_unit[at][index]];
        SlotClkRise: slot_clk = 1;
        SlotClkFall: slot_clk = 0;
        Slot0Rise:   slot0 = 1;
        Slot0Fall:   slot0 = 0;
        default:     switch_edge(edge_type[at][index], edge_unit[at][index]);
      endcase
    end
  endtask

  initial begin
    wait (configured);
    env.settle(carrier, seconds());
    for (int d = 0; d < 4; d++) begin
      diff[d].plate = env.venv;
      diff[d].out = vref;
    end
  end

  // the rectified inputs carry a new peak in full only at their next crest, so it takes effect there
  function automatic real next_crest(input real t);
    real half_periods;
    half_periods = $floor(t * 2.0 * env.carrier_freq - 0.5) + 1.0;
    return (half_periods + 0.5) / (2.0 * env.carrier_freq);
  endfunction

  task automatic at_crest(input real peak);
    real wait_ns;
    wait_ns = (next_crest(seconds()) - seconds()) * 1e9;
    fork
      begin
        #(wait_ns);
        advance();
        env.amplitude = peak;
      end
    join_none
  endtask

  always @(carrier)
    if (configured) at_crest(carrier);

  // noise on the carrier peak, held for one noise step
  initial begin
    wait (configured);
    forever begin
      #(env.noise_step * 1e9);
      if (env.noise_density > 0.0) begin
        advance();
        env.noise = $sqrt(env.noise_density / (2.0 * env.noise_step)) * noise_source.normal();
      end
    end
  end

  // a clk edge that comes while a slot still runs would be lost
  always @(clk)
    if (busy && $realtime != slot_started) $fatal(1, "jiaskdiff_model: a slot outlasted its clk half period at %t", $realtime);

  // phase_gen's synchroniser flops reset at once, also while a slot still runs
  int resets = 0;

  always @(negedge rst_n) begin
    resets++;
    rst_sync_n = 0;
    running = 0;
    edges_after_release = 0;
  end

  task automatic release_sync(input int generation);
    fork
      begin
        #(reset_sync_delay * 1e9);
        if (rst_n && generation == resets) rst_sync_n = 1;
      end
    join_none
  endtask

  // phase_gen: reset synchroniser, then four slots on the two clk edges of each cycle
  always @(clk or negedge rst_n) begin
    if (!rst_n) begin
      running = 0;
      edges_after_release = 0;
      rst_sync_n = 0;
      slot = 3;
    end else if (configured) begin
      edges_after_release++;
      if (edges_after_release == reset_sync_edges) release_sync(resets);
      if (edges_after_release == first_slot0_edges) running = 1;
      if (running) begin
        slot = (slot + 1) % 4;
        busy = 1;
        slot_started = $realtime;
        run_slot(slot);
        busy = 0;
      end
    end
  end

endmodule
