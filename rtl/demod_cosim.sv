module demod_cosim (
  input  logic [9:0]  inputs,
  output logic [50:0] outputs
);

  demod_logic logic_core (
    .slot_clk  (inputs[0]),
    .rst_n     (inputs[1]),
    .slot0     (inputs[2]),
    .decision  (inputs[5:3]),
    .thr       (inputs[9:6]),
    .data      (outputs[0]),
    .cal_done  (outputs[1]),
    .trim1     (outputs[6:2]),
    .trim2     (outputs[11:7]),
    .trim3     (outputs[16:12]),
    .hold      (outputs[19:17]),
    .half      (outputs[20]),
    .trim_pos1 (outputs[25:21]),
    .trim_neg1 (outputs[30:26]),
    .trim_pos2 (outputs[35:31]),
    .trim_neg2 (outputs[40:36]),
    .trim_pos3 (outputs[45:41]),
    .trim_neg3 (outputs[50:46])
  );

endmodule
