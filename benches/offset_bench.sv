`timescale 1ns / 1ps

// calibration logic and the offset bench's carrier controller, one Icarus model for d_cosim
module offset_bench #(
  parameter int WaitGroups   = 1,
  parameter int GroupsPerBit = 1,
  parameter int IdleFrames   = 1,
  parameter int TrimRange    = 64,
  parameter int TrimSteps    = 6,
  parameter int RawRange     = 256,
  parameter int RawSteps     = 6
) (
  input  logic [7:0]  inputs,
  output logic [29:0] trims,
  output logic [19:0] status
);

  logic       clk, strobe1, slot_clk, rst_n, slot0;
  logic [2:0] decision;

  assign {clk, strobe1, slot_clk, rst_n, slot0, decision} = inputs;

  // product logic
  logic       cal_done, half;
  logic [2:0] hold;
  logic [4:0] code1, code2, code3;
  logic [29:0] trims_logic;

  demod_logic #(
    .WaitGroups   (WaitGroups),
    .GroupsPerBit (GroupsPerBit)
  ) logic_core (
    .slot_clk  (slot_clk),
    .rst_n     (rst_n),
    .slot0     (slot0),
    .decision  (decision),
    .thr       (4'd0),
    .data      (),
    .cal_done  (cal_done),
    .trim1     (code1),
    .trim2     (code2),
    .trim3     (code3),
    .hold      (hold),
    .half      (half),
    .trim_pos1 (trims_logic[4:0]),
    .trim_neg1 (trims_logic[9:5]),
    .trim_pos2 (trims_logic[14:10]),
    .trim_neg2 (trims_logic[19:15]),
    .trim_pos3 (trims_logic[24:20]),
    .trim_neg3 (trims_logic[29:25])
  );

  // carrier controller
  typedef enum logic [2:0] {Calibrate, Idle, Trimmed, Settle, Raw, Done} stage_t;

  stage_t             stage;
  logic [1:0]         slot;
  logic               strobe_seen;
  logic [3:0]         round_slot;
  logic [3:0]         frames;
  logic signed [11:0] level;
  logic signed [11:0] applied [3];
  logic signed [11:0] low [3];
  logic signed [11:0] high [3];
  logic [3:0]         steps [3];
  logic [2:0]         pending;
  logic               raw;

  function automatic logic signed [11:0] probe(input int channel);
    return (low[channel] + high[channel]) >>> 1;
  endfunction

  function automatic logic finished(input int limit);
    return steps[0] == 4'(limit) && steps[1] == 4'(limit) && steps[2] == 4'(limit);
  endfunction

  task automatic restart(input int span);
    for (int channel = 0; channel < 3; channel++) begin
      low[channel]     = -12'(span);
      high[channel]    = 12'(span);
      steps[channel]   = '0;
      applied[channel] = '0;
    end
    pending = '0;
  endtask

  always @(posedge strobe1) strobe_seen <= 1'b1;

  initial begin
    stage = Calibrate;
    slot = 2'd0;
    strobe_seen = 1'b0;
    round_slot = '0;
    frames = '0;
    level = '0;
    raw = 1'b0;
    restart(TrimRange);
  end

  always @(posedge cal_done)
    $display("offset_code = %0d %0d %0d", code1, code2, code3);

  // clk edges are the slot boundaries; channel 1 strobes just after slot 0 begins
  always @(clk) begin
    logic [1:0]         now;
    logic signed [11:0] next;
    int                 limit;

    now = strobe_seen ? 2'd1 : slot + 2'd1;
    slot <= now;
    strobe_seen <= 1'b0;
    limit = stage == Raw ? RawSteps : TrimSteps;

    // each channel's decision is read one slot after its strobe
    if (now != 2'd0 && pending[now - 1]) begin
      if (decision[now - 1]) high[now - 1] = applied[now - 1];
      else low[now - 1] = applied[now - 1];
      steps[now - 1] = steps[now - 1] + 4'd1;
      pending[now - 1] = 1'b0;
    end

    // One channel's window at a time, in rounds of 16 slots: channel c samples at the end of slot
    // 5(c-1) and decides at the end of slot 5(c-1)+3. The carrier steps down by the probe in the
    // first of these slots and up by it in the second, and stays at its mean otherwise, so venv
    // keeps close to its mean at both samples. The envelope carries 48% of a step into the next slot
    // and 7% into the one after, so the windows are five slots apart.
    next = '0;
    if (stage == Trimmed || stage == Raw) begin
      for (int channel = 0; channel < 3; channel++) begin
        if (steps[channel] < 4'(limit)) begin
          if (round_slot == 4'(5 * channel)) begin
            applied[channel] = probe(channel);
            next = -applied[channel];
          end else if (round_slot == 4'(5 * channel + 3)) begin
            next = applied[channel];
            pending[channel] = 1'b1;
          end
        end
      end
      round_slot <= round_slot + 4'd1;
    end
    level <= next;

    case (stage)
      Calibrate:
        if (cal_done) stage <= Idle;
      Idle:
        if (now == 2'd3) begin
          if (frames == 4'(IdleFrames - 1)) begin
            stage <= Trimmed;
            round_slot <= '0;
          end
          frames <= frames + 4'd1;
        end
      Trimmed:
        if (round_slot == 4'd15 && finished(TrimSteps)) begin
          // RawSteps = 0 ends the run after the residual search
          if (RawSteps == 0) stage <= Done;
          else begin
            stage <= Settle;
            raw <= 1'b1;
          end
        end
      Settle:
        if (now == 2'd3) begin
          stage <= Raw;
          round_slot <= '0;
          restart(RawRange);
        end
      Raw:
        if (round_slot == 4'd15 && finished(RawSteps)) stage <= Done;
      default: ;
    endcase
  end

  // product outputs with the logic's delay; the raw run holds every trim at zero
  assign #8 trims = raw ? '0 : trims_logic;
  assign #8 status[3:0] = {raw ? 1'b0 : half, hold};
  assign status[4] = cal_done;
  assign status[5] = stage == Trimmed || stage == Raw;
  assign status[6] = raw;
  assign status[7] = stage == Done;
  assign status[19:8] = level;

endmodule
