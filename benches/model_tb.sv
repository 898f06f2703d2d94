`timescale 1ns / 1ps

module model_tb;

  real        carrier = 0.0;
  logic       clk = 0;
  logic       rst_n = 1;
  logic [3:0] thr;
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

  string parameters, trace, carrier_file, bits_file, data_file;
  real   clk_period, clk_rise, clk_fall, rst_release, stop, density;
  real   bit_start, bit_period, amp_high, amp_low, edge_delay;
  int    threshold, bit_count, comparator_noise, data_out;
  longint unsigned seed;

  function automatic real number(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_tb: +%s is missing", name);
    return value;
  endfunction

  function automatic string text(input string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value)) $fatal(1, "model_tb: +%s is missing", name);
    return value;
  endfunction

  // clk at absolute times, so that the period does not drift
  initial begin
    clk_period = number("clk_period");
    clk_rise = number("clk_rise");
    clk_fall = number("clk_fall");
    for (longint cycle = 0; ; cycle++) begin
      #(clk_rise * 1e9 + cycle * clk_period * 1e9 - $realtime);
      clk = 1;
      #(clk_fall * 1e9 + cycle * clk_period * 1e9 - $realtime);
      clk = 0;
    end
  end

  // asserted at 100 ps, as a power-up reset does, so that the asynchronous resets see an edge
  initial begin
    rst_release = number("rst_release");
    #0.1 rst_n = 0;
    #(rst_release * 1e9 - $realtime);
    rst_n = 1;
  end

  always @(data)
    if (data_out != 0 && $realtime > 0.0) $fwrite(data_out, "%.6e %0d\n", $realtime / 1.0e9, data);

  always @(posedge cal_done) $display("cal_done_s = %.6e", $realtime / 1.0e9);

  task automatic pattern_from(input string path);
    int file, count;
    real time_s, amplitude;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    count = $fscanf(file, "%f %f\n", time_s, amplitude);
    if (count != 2 || time_s != 0.0) $fatal(1, "model_tb: %s must start with the level at time 0", path);
    carrier = amplitude;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", time_s, amplitude);
      if (count == -1) break;
      if (count != 2 || time_s * 1e9 < $realtime) $fatal(1, "model_tb: %s: unreadable or unordered line", path);
      #(time_s * 1e9 - $realtime);
      carrier = amplitude;
    end
    $fclose(file);
  endtask

  // random bits after an unmodulated preamble; the carrier changes in the middle of its edge
  task automatic random_bits(input string path);
    jiaskdiff_model_pkg::gaussian_source bits;
    int file;
    bit bit_value;
    real change;
    bits = new(seed + 1);
    bit_start = number("bit_start");
    bit_period = number("bit_period");
    amp_high = number("amp_high");
    amp_low = number("amp_low");
    edge_delay = number("edge_delay");
    bit_count = int'(number("bits"));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    carrier = amp_high;
    for (int index = 0; index < bit_count; index++) begin
      bit_value = bits.uniform() < 0.5 ? 0 : 1;
      $fwrite(file, "%0d", bit_value);
      if (index % 64 == 63) $fwrite(file, "\n");
      change = bit_start + index * bit_period + edge_delay;
      #(change * 1e9 - $realtime);
      carrier = bit_value ? amp_high : amp_low;
    end
    $fwrite(file, "\n");
    $fclose(file);
  endtask

  initial begin
    parameters = text("parameters");
    threshold = int'(number("thr"));
    thr = 4'(threshold);
    stop = number("stop");
    density = number("density");
    comparator_noise = int'(number("comparator_noise"));
    seed = longint'(number("seed"));
    dut.load(parameters);
    dut.set_noise(density, comparator_noise != 0, seed);
    if ($value$plusargs("trace=%s", trace)) dut.trace_to(trace);
    data_file = text("data");
    data_out = $fopen(data_file, "w");
    if (data_out == 0) $fatal(1, "model_tb: cannot write %s", data_file);
    $fwrite(data_out, "%.6e %0d\n", 0.0, data);
    if ($value$plusargs("carrier=%s", carrier_file)) begin
      pattern_from(carrier_file);
    end else begin
      bits_file = text("bits_out");
      random_bits(bits_file);
    end
    if (stop * 1e9 < $realtime) $fatal(1, "model_tb: +stop is before the end of the carrier");
    #(stop * 1e9 - $realtime);
    $display("strobes = %0d", dut.strobes);
    $display("trims = %0d %0d %0d", trim1, trim2, trim3);
    $fclose(data_out);
    $finish;
  end

endmodule
