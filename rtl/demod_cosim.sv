// d_cosim wrapper for Verilator: one input and one output vector, because vlnggen reorders ports,
// and at most 31 output bits, because its shim misplaces bits from 31 up
module demod_cosim (
  input  logic [9:0]  inputs,
  output logic [30:0] outputs
);

  logic       cal_done, half;
  logic [2:0] hold;
  logic [4:0] trim1, trim2, trim3;

  demod_logic logic_core (
    .slot_clk  (inputs[0]),
    .rst_n     (inputs[1]),
    .slot0     (inputs[2]),
    .decision  (inputs[5:3]),
    .thr       (inputs[9:6]),
    .data      (outputs[0]),
    .cal_done  (cal_done),
    .trim1     (trim1),
    .trim2     (trim2),
    .trim3     (trim3),
    .hold      (hold),
    .half      (half),
    .trim_pos1 (outputs[5:1]),
    .trim_neg1 (outputs[10:6]),
    .trim_pos2 (outputs[15:11]),
    .trim_neg2 (outputs[20:16]),
    .trim_pos3 (outputs[25:21]),
    .trim_neg3 (outputs[30:26])
  );

endmodule
