module demod_logic #(
  parameter int WaitGroups   = 2,
  parameter int GroupsPerBit = 3
) (
  input  logic       slot_clk,
  input  logic       rst_n,
  input  logic       slot0,
  input  logic [2:0] decision,
  input  logic [3:0] thr,
  output logic       data,
  output logic       cal_done,
  output logic [4:0] trim1,
  output logic [4:0] trim2,
  output logic [4:0] trim3,
  output logic [2:0] hold,
  output logic       half,
  output logic [4:0] trim_pos1,
  output logic [4:0] trim_neg1,
  output logic [4:0] trim_pos2,
  output logic [4:0] trim_neg2,
  output logic [4:0] trim_pos3,
  output logic [4:0] trim_neg3
);

  typedef enum logic [1:0] {Wait, Search, Release, Receive} state_t;

  state_t     state;
  logic [1:0] slot;
  logic [1:0] slot_now;
  logic [2:0] group;
  logic [2:0] bit_index;
  logic [4:0] code [3];
  logic       level;

  // slot0 realigns the count at every slot 0, so a late reset costs nothing
  assign slot_now = slot0 ? 2'd0 : slot + 2'd1;

  always_ff @(posedge slot_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= Wait;
      slot      <= 2'd3;
      group     <= '0;
      bit_index <= 3'd4;
      code[0]   <= '0;
      code[1]   <= '0;
      code[2]   <= '0;
      level     <= 1'b1;
      hold      <= 3'b111;
      cal_done  <= 1'b0;
    end else begin
      slot <= slot_now;

      case (state)
        Wait:
          if (slot_now == 2'd3) begin
            if (group == 3'(WaitGroups - 1)) begin
              group <= '0;
              state <= Search;
            end else begin
              group <= group + 3'd1;
            end
          end

        // all three channels are searched at once, one bit every three groups
        Search: begin
          if (slot_now != 2'd3 && group == 3'(GroupsPerBit - 1)) begin
            if (decision[slot_now])
              code[slot_now][bit_index] <= 1'b1;
          end
          if (slot_now == 2'd3) begin
            if (group == 3'(GroupsPerBit - 1)) begin
              group <= '0;
              if (bit_index == 3'd0) state <= Release;
              else bit_index <= bit_index - 3'd1;
            end else begin
              group <= group + 3'd1;
            end
          end
        end

        // each hold ends in its own sample slot, so the next differentiation is a whole one
        Release:
          if (slot_now != 2'd3) begin
            hold[slot_now] <= 1'b0;
            if (slot_now == 2'd2) begin
              cal_done <= 1'b1;
              state    <= Receive;
            end
          end

        // a decision fires when it leaves the level its threshold was set for
        Receive:
          if (slot_now != 2'd3 && decision[slot_now] != level)
            level <= ~level;

        default: state <= Wait;
      endcase
    end
  end

  assign data  = cal_done ? level : 1'b1;
  assign trim1 = code[0];
  assign trim2 = code[1];
  assign trim3 = code[2];
  assign half  = cal_done || state == Release;

  // trim applied to each comparator as sign and magnitude
  logic signed [6:0] applied [3];
  logic [4:0] magnitude [3];
  logic [2:0] negative;

  always_comb begin
    for (int channel = 0; channel < 3; channel++) begin
      logic [4:0] trial;
      trial = code[channel];
      if (state == Search) trial[bit_index] = 1'b1;
      applied[channel] = 7'(signed'({2'b00, trial})) - 7'sd16;
      if (state == Release || state == Receive)
        applied[channel] = level ? applied[channel] - 7'(signed'({3'b000, thr}))
                                 : applied[channel] + 7'(signed'({3'b000, thr}));
      negative[channel]  = applied[channel] < 0;
      magnitude[channel] = negative[channel] ? 5'(-applied[channel]) : 5'(applied[channel]);
    end
  end

  assign trim_pos1 = negative[0] ? 5'd0 : magnitude[0];
  assign trim_neg1 = negative[0] ? magnitude[0] : 5'd0;
  assign trim_pos2 = negative[1] ? 5'd0 : magnitude[1];
  assign trim_neg2 = negative[1] ? magnitude[1] : 5'd0;
  assign trim_pos3 = negative[2] ? 5'd0 : magnitude[2];
  assign trim_neg3 = negative[2] ? magnitude[2] : 5'd0;

endmodule
