`timescale 1ns / 1ps

// second copy of the logic in Icarus for the outputs that do not fit the Verilator wrapper;
// both copies see the same inputs from reset on, so they hold the same state, and data comes
// from both so that the bench can check it
module demod_status (
  input  logic [9:0]  inputs,
  output logic [20:0] outputs
);

  logic [4:0] trim_pos1, trim_neg1, trim_pos2, trim_neg2, trim_pos3, trim_neg3;

  demod_logic logic_core (
    .slot_clk  (inputs[0]),
    .rst_n     (inputs[1]),
    .slot0     (inputs[2]),
    .decision  (inputs[5:3]),
    .thr       (inputs[9:6]),
    .data      (outputs[20]),
    .cal_done  (outputs[0]),
    .hold      (outputs[3:1]),
    .half      (outputs[4]),
    .trim1     (outputs[9:5]),
    .trim2     (outputs[14:10]),
    .trim3     (outputs[19:15]),
    .trim_pos1 (trim_pos1),
    .trim_neg1 (trim_neg1),
    .trim_pos2 (trim_pos2),
    .trim_neg2 (trim_neg2),
    .trim_pos3 (trim_pos3),
    .trim_neg3 (trim_neg3)
  );

endmodule
