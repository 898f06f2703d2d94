`timescale 1ps/1ps

module reset_tb;

  localparam int Slot = 36875;
  localparam int ClockDelay = 15000;

  logic       slot_clk = 0;
  logic       rst_n;
  logic       slot0 = 0;
  logic [2:0] decision = 3'b101;
  logic [3:0] thr = 4'd12;
  logic       data, cal_done, half;
  logic [4:0] trim1, trim2, trim3;
  logic [2:0] hold;
  logic [4:0] trim_pos1, trim_neg1, trim_pos2, trim_neg2, trim_pos3, trim_neg3;

  demod_logic dut (.*);

  int slot_number = 0;
  int unknown_outputs = 0;
  int misaligned = 0;
  int cases = 0;

  // slots as phase_gen makes them: slot0 changes at the slot start, slot_clk rises 15 ns later
  initial forever begin
    slot0 = (slot_number % 4 == 0);
    #ClockDelay slot_clk = 1;
    #5000 slot_clk = 0;
    #(Slot - ClockDelay - 5000);
    slot_number++;
  end

  // decisions change with each strobe, as a data stream would make them
  always @(negedge slot_clk) decision <= {decision[1:0], decision[2] ^ decision[0]};

  function automatic int unknown_count();
    return $countbits({data, cal_done, trim1, trim2, trim3, hold, half, trim_pos1, trim_neg1,
                       trim_pos2, trim_neg2, trim_pos3, trim_neg3}, 'x, 'z);
  endfunction

  task automatic check_unknown(string when);
    int count = unknown_count();
    if (count != 0) begin
      $display("unknown outputs %s: %0d", when, count);
      unknown_outputs += count;
    end
  endtask

  // each hold must end in its own channel's sample slot and cal_done in slot 2
  int hold_slot [3];
  int done_slot;
  always @(negedge hold[0]) hold_slot[0] = slot_number % 4;
  always @(negedge hold[1]) hold_slot[1] = slot_number % 4;
  always @(negedge hold[2]) hold_slot[2] = slot_number % 4;
  always @(posedge cal_done) done_slot = slot_number % 4;

  // reset is asserted after power-up from an unknown level
  initial begin
    #100 rst_n = 0;
    #1000 check_unknown("during reset");
    for (int release_slot = 0; release_slot < 4; release_slot++) begin
      for (int offset = 0; offset < Slot; offset += 2500) begin
        rst_n = 0;
        #1000 check_unknown("in reset");
        wait (slot_number % 4 == release_slot);
        @(posedge slot0 or negedge slot0 or posedge slot_clk) ;
        wait (slot_number % 4 == release_slot);
        #(offset % Slot) rst_n = 1;
        #1000 check_unknown("after release");
        for (int channel = 0; channel < 3; channel++) hold_slot[channel] = -1;
        done_slot = -1;
        repeat (50 * 2) @(posedge slot_clk);
        check_unknown("after calibration");
        cases++;
        if (!cal_done || hold_slot[0] != 0 || hold_slot[1] != 1 || hold_slot[2] != 2 || done_slot != 2) begin
          misaligned++;
          $display("release in slot %0d at +%0d ps: holds end in slots %0d %0d %0d, cal_done in slot %0d",
                   release_slot, offset, hold_slot[0], hold_slot[1], hold_slot[2], done_slot);
        end
      end
    end
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("misaligned = %0d", misaligned);
    $finish;
  end

endmodule
