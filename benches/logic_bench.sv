`timescale 1ns / 1ps

module logic_bench;

  localparam real ClkPeriod = 1e9 / 13.56e6;
  localparam real ClkEdge = 1.0;
  localparam real Slot = ClkPeriod / 2;
  localparam real BitPeriod = 2 * ClkPeriod;
  localparam real CarrierEdge = 10.0;
  localparam int  RampSteps = 10;
  localparam real AmpHigh = 2.0;
  localparam real Index = 0.1;
  localparam real AmpLow = AmpHigh * (1.0 - Index) / (1.0 + Index);
  localparam int  Threshold = 8;
  localparam real WindowEarly = 40.0;
  localparam real WindowLate = 180.0;
  localparam real ResetLength = 100.0;
  localparam real ResetSettle = 1.0;
  localparam real CalTimeout = 4000.0;
  localparam real SearchReset = 1500.0;
  localparam int  FirstBits = 2500;
  localparam int  FrameBits = 64;
  localparam int  TailBits = 3;
  localparam int  ShownMisses = 5;
  localparam longint unsigned Seed = 5;

  // reset points inside a slot: before its strobe, near strobe and decision, after the switch
  // edges and after the slot clock
  localparam int  Points = 4;
  localparam real PointDelay [Points] = '{0.6, 5.0, 12.0, 20.0};

  real        carrier = AmpHigh;
  logic       clk = 0;
  logic       rst_n = 0;
  logic [3:0] thr = 4'(Threshold);
  logic       data, cal_done;
  logic [4:0] trim1, trim2, trim3;

  jiaskdiff_model dut (
    .carrier  (carrier),
    .clk      (clk),
    .rst_n    (rst_n),
    .thr      (thr),
    .data     (data),
    .cal_done (cal_done),
    .trim1    (trim1),
    .trim2    (trim2),
    .trim3    (trim3)
  );

  // check groups
  typedef enum int {Codes, Repeat, Sign, Held, Restart, Edges, Bits, Kinds} check_kind;
  string kind_name [Kinds] = '{"trim codes", "codes after reset", "threshold sign", "data held",
                               "reset restart", "data edges", "bit errors"};
  int cases [Kinds];
  int misses [Kinds];

  function automatic void check(input check_kind kind, input bit ok, input string what);
    cases[kind]++;
    if (!ok) begin
      misses[kind]++;
      if (misses[kind] <= ShownMisses) $display("miss (%s) at %.3f ns: %s", kind_name[kind], $realtime, what);
    end
  endfunction

  // parameter file, read on its own so that the expected codes do not come from the model
  real given [string];

  task automatic read_parameters(input string path);
    int file, count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_bench: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "logic_bench: %s: unreadable line after '%s'", path, name);
      given[name] = value;
    end
    $fclose(file);
  endtask

  function automatic real setting(input string name);
    if (!given.exists(name)) $fatal(1, "logic_bench: no parameter %s", name);
    return given[name];
  endfunction

  // expected code, whose trip point with the half unit is nearest the held input
  int expected [3];
  int decided_in [4];

  function automatic void expect_codes();
    real offset, lsb, half_unit, held, trip, distance, best;
    int slot;
    for (int channel = 0; channel < 3; channel++) begin
      offset = setting($sformatf("comp%0d_offset", channel + 1));
      lsb = setting($sformatf("comp%0d_lsb", channel + 1));
      half_unit = setting($sformatf("comp%0d_half_unit", channel + 1));
      held = setting($sformatf("diff%0d_pedestal_hold", channel + 1));
      best = 1e9;
      for (int code = 0; code < 32; code++) begin
        trip = offset + lsb * (real'(code - 16) + half_unit);
        distance = trip > held ? trip - held : held - trip;
        if (distance < best) begin
          best = distance;
          expected[channel] = code;
        end
      end
      $display("channel %0d: offset %.2f LSB, held input %.2f mV, expected code %0d",
               channel + 1, offset / lsb, held * 1e3, expected[channel]);
    end
    for (int at = 0; at < 4; at++) decided_in[at] = -1;
    for (int channel = 0; channel < 3; channel++) begin
      slot = int'(setting($sformatf("edge_dec%0d_slot", channel + 1)));
      if (slot < 0 || slot > 3 || decided_in[slot] >= 0)
        $fatal(1, "logic_bench: edge_dec%0d_slot %0d is no slot of its own", channel + 1, slot);
      decided_in[slot] = channel;
    end
  endfunction

  // clk switches at the middle of its 1 ns edge, in phase with the carrier from time 0
  initial
    for (longint cycle = 0; ; cycle++) begin
      #(real'(cycle) * ClkPeriod + ClkEdge / 2 - $realtime);
      clk = 1;
      #(real'(cycle) * ClkPeriod + Slot + ClkEdge / 2 - $realtime);
      clk = 0;
    end

  // carrier peak ramped in steps, each at the mean of its part of the edge
  task automatic ramp_to(input real level);
    real start, from;
    start = $realtime;
    from = carrier;
    for (int step = 0; step < RampSteps; step++) begin
      #(start + step * CarrierEdge / RampSteps - $realtime);
      carrier = from + (level - from) * (real'(step) + 0.5) / RampSteps;
    end
    #(start + CarrierEdge - $realtime);
    carrier = level;
  endtask

  // calibration state
  int  reference [3];
  bit  have_reference = 0;
  int  calibrated [3];
  bit  calibrating = 1;
  bit  codes_known = 0;
  bit  held_ok = 1;
  real held_miss = 0.0;
  real reset_at = 0.0;
  real released_at = 0.0;

  function automatic void watch_held();
    if (calibrating && data !== 1'b1 && held_ok) begin
      held_ok = 0;
      held_miss = $realtime;
    end
  endfunction

  always @(data) watch_held();
  always @(posedge cal_done) calibrating = 0;

  always @(negedge cal_done)
    if (dut.rst_sync_n) check(Restart, 0, "cal_done fell without a reset");

  task automatic calibrate(input string label);
    real started;
    started = $realtime;
    while (!cal_done && $realtime - started < CalTimeout) @(posedge clk);
    check(Restart, cal_done, $sformatf("%s: no cal_done %.0f ns after the release", label, CalTimeout));
    if (!cal_done) return;
    check(Held, held_ok, $sformatf("%s: data left 1 at %.3f ns, before cal_done", label, held_miss));
    calibrated = '{int'(trim1), int'(trim2), int'(trim3)};
    $display("%s: cal_done %.3f us after the release, codes %0d %0d %0d, held inputs %.2f %.2f %.2f mV", label,
             ($realtime - released_at) * 1e-3, calibrated[0], calibrated[1], calibrated[2],
             dut.last_input[0] * 1e3, dut.last_input[1] * 1e3, dut.last_input[2] * 1e3);
    for (int channel = 0; channel < 3; channel++) begin
      check(Codes, calibrated[channel] >= expected[channel] - 1 && calibrated[channel] <= expected[channel] + 1,
            $sformatf("%s: channel %0d code %0d, expected %0d (held input %.2f mV)", label, channel + 1,
                      calibrated[channel], expected[channel], dut.last_input[channel] * 1e3));
      if (have_reference)
        check(Repeat, calibrated[channel] == reference[channel],
              $sformatf("%s: channel %0d code %0d, %0d at power-up", label, channel + 1,
                        calibrated[channel], reference[channel]));
    end
    if (!have_reference) begin
      reference = calibrated;
      have_reference = 1;
    end
    codes_known = 1;
  endtask

  // reset at a point of one of phase_gen's slots, with the carrier back at its unmodulated level
  task automatic restart(input int slot, input real delay, input string label);
    do begin
      @(clk);
      #0.01;
    end while (!(dut.running && dut.slot == slot));
    #(delay - 0.01);
    rst_n = 0;
    reset_at = $realtime;
    calibrating = 1;
    codes_known = 0;
    held_ok = 1;
    #(ResetSettle);
    watch_held();
    check(Restart, data === 1'b1 && cal_done === 1'b0,
          $sformatf("%s: data %b and cal_done %b %.1f ns into reset", label, data, cal_done, ResetSettle));
    ramp_to(AmpHigh);
    #(reset_at + ResetLength - $realtime);
    rst_n = 1;
    released_at = $realtime;
  endtask

  // thr against the data bit at every strobe, t - thr while data is 1 and t + thr while it is 0
  always @(dut.strobes)
    if (cal_done && codes_known)
      for (int channel = 0; channel < 3; channel++) begin
        int applied, wanted;
        applied = int'(dut.trim_pos[channel]) - int'(dut.trim_neg[channel]);
        wanted = calibrated[channel] - 16 + (data ? -Threshold : Threshold);
        check(Sign, applied == wanted && (dut.trim_pos[channel] == 0 || dut.trim_neg[channel] == 0),
              $sformatf("channel %0d applies %0d (pos %0d, neg %0d) with data %b, code %0d, thr %0d", channel + 1,
                        applied, dut.trim_pos[channel], dut.trim_neg[channel], data, calibrated[channel], Threshold));
      end

  // every data edge comes from a decision that left the data level, and every such decision makes one
  logic settled_data = 1'b1;
  logic settled_done = 1'b0;
  real  asked_at = -1.0;

  always @(negedge dut.slot_clk) begin
    settled_data = data;
    settled_done = cal_done;
  end

  always @(posedge dut.slot_clk) begin
    int channel;
    bit asked;
    channel = decided_in[dut.slot];
    asked = settled_done && channel >= 0 && dut.decision[channel] != settled_data;
    if (asked) asked_at = $realtime;
    #(1.0);
    if (asked)
      check(Edges, data != settled_data,
            $sformatf("decision %b of channel %0d left data at %b", dut.decision[channel], channel + 1, data));
  end

  always @(data)
    if ($realtime > 0.0 && (dut.rst_sync_n || data !== 1'b1))
      check(Edges, asked_at == $realtime, $sformatf("data went to %b with no decision asking for it", data));

  // random bits, scored by the edges in each bit's latency window
  jiaskdiff_model_pkg::gaussian_source bit_source;
  bit  recording = 0;
  real edge_times [$];

  always @(data)
    if (recording) edge_times.push_back($realtime);

  task automatic frame(input int count, input int last, input real phase, input string label);
    bit  sent [];
    real starts [];
    bit  sent_level, level, stray [];
    int  toggles [];
    real latency [];
    int  index, errors;
    real start, time_ns, earliest, latest;
    sent = new[count];
    starts = new[count];
    stray = new[count];
    toggles = new[count];
    latency = new[count];
    for (int bit_index = 0; bit_index < count; bit_index++) begin
      sent[bit_index] = bit_source.uniform() >= 0.5;
      stray[bit_index] = 0;
      toggles[bit_index] = 0;
    end
    if (last >= 0) sent[count - 1] = last[0];

    // sending
    start = ClkPeriod * $ceil($realtime / ClkPeriod + 1.0) + phase;
    #(start - $realtime);
    edge_times.delete();
    recording = 1;
    sent_level = carrier > (AmpHigh + AmpLow) / 2;
    level = sent_level;
    if (data !== sent_level) stray[0] = 1;
    for (int bit_index = 0; bit_index < count; bit_index++) begin
      starts[bit_index] = start + bit_index * BitPeriod;
      #(starts[bit_index] - $realtime);
      if (sent[bit_index] != sent_level) ramp_to(sent[bit_index] ? AmpHigh : AmpLow);
      sent_level = sent[bit_index];
    end
    #(starts[count - 1] + (TailBits + 1) * BitPeriod - $realtime);
    recording = 0;

    // scoring
    earliest = 1e9;
    latest = -1e9;
    foreach (edge_times[edge_index]) begin
      time_ns = edge_times[edge_index];
      index = count - 1;
      while (index >= 0 && starts[index] + WindowEarly > time_ns) index--;
      if (index < 0) begin
        index = 0;
        stray[0] = 1;
      end else if (time_ns > starts[index] + WindowLate) begin
        if (index + 1 < count && starts[index + 1] + WindowEarly - time_ns < time_ns - starts[index] - WindowLate)
          index++;
        stray[index] = 1;
      end
      toggles[index]++;
      latency[index] = time_ns - starts[index];
      if (latency[index] < earliest) earliest = latency[index];
      if (latency[index] > latest) latest = latency[index];
    end
    errors = 0;
    for (int bit_index = 0; bit_index < count; bit_index++) begin
      level ^= toggles[bit_index][0];
      if (level != sent[bit_index] || toggles[bit_index] > 1 || stray[bit_index]) begin
        errors++;
        check(Bits, 0, $sformatf("%s: bit %0d sent %b, read %b with %0d edges (last %.1f ns after the bit start)%s",
                                 label, bit_index, sent[bit_index], level, toggles[bit_index], latency[bit_index],
                                 stray[bit_index] ? ", stray" : ""));
      end else begin
        check(Bits, 1, "");
      end
    end
    $display("%s: %0d bits from %.3f us at phase %.2f ns, %0d errors, latency %.1f to %.1f ns",
             label, count, start * 1e-3, phase, errors, earliest, latest);
  endtask

  initial begin
    string path;
    int frames;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "logic_bench: +parameters is missing");
    read_parameters(path);
    expect_codes();
    dut.load(path);
    dut.set_noise(0.0, 0, Seed);
    bit_source = new(Seed);
    for (int kind = 0; kind < Kinds; kind++) begin
      cases[kind] = 0;
      misses[kind] = 0;
    end

    // power-up
    #(ResetSettle);
    watch_held();
    check(Restart, data === 1'b1 && cal_done === 1'b0,
          $sformatf("power-up: data %b and cal_done %b in reset", data, cal_done));
    #(ResetLength * 2 - $realtime);
    rst_n = 1;
    released_at = $realtime;
    calibrate("power-up");

    // bits start at each slot offset in turn, as in the transistor prbs bench
    for (frames = 0; frames < 4; frames++)
      frame(FirstBits, -1, frames * Slot, $sformatf("frame %0d", frames));

    // reset in every slot at every point, and once per slot in the middle of the search
    for (int slot = 0; slot < 4; slot++)
      for (int point = 0; point < Points; point++) begin
        string label;
        label = $sformatf("reset in slot %0d at %.1f ns", slot, PointDelay[point]);
        restart(slot, PointDelay[point], label);
        if (point == Points - 1) begin
          #(SearchReset);
          check(Restart, !cal_done, $sformatf("%s: cal_done %.0f ns after the release", label, SearchReset));
          label = $sformatf("reset in the search, slot %0d at %.1f ns", slot, PointDelay[point]);
          restart(slot, PointDelay[point], label);
        end
        calibrate(label);
        frames++;
        frame(FrameBits, frames % 2, (frames % 4) * Slot, label);
      end

    for (int kind = 0; kind < Kinds; kind++)
      $display("%s: %0d cases, %0d misses", kind_name[kind], cases[kind], misses[kind]);
    $display("failures = %0d", misses.sum());
    $display("checks = %0d", cases.sum());
    $finish;
  end

endmodule
