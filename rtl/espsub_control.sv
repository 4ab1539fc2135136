// espsub conversion control

module espsub_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] dout,
  output logic       track,
  output logic       phase1,
  output logic       phase2,
  output logic [7:0] sel,
  output logic [5:0] code,
  output logic       valid
);

  logic [1:0] state;
  logic [1:0] state_next;
  logic [2:0] coarse;
  logic [2:0] ones;

  // Count slices above threshold
  function automatic logic [2:0] count_ones(input logic [6:0] bits);
    logic [2:0] total;
    total = 3'd0;
    for (int i = 0; i < 7; i++) begin
      total = total + {2'b00, bits[i]};
    end
    return total;
  endfunction

  assign ones       = count_ones(dout);
  assign state_next = state + 2'd1;

  // Advance the frame
  // Decode the phase outputs from the next state and register them, because
  // they must leave the same register bank as sel with no gates behind it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= 2'd3;
      track  <= 1'b1;
      phase1 <= 1'b0;
      phase2 <= 1'b0;
    end else begin
      state  <= state_next;
      track  <= (state_next == 2'd3) || (state_next == 2'd0);
      phase1 <= (state_next == 2'd1);
      phase2 <= (state_next == 2'd2);
    end
  end

  // Register the coarse decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= 3'd0;
      sel    <= 8'b0000_0001;
    end else if (state_next == 2'd2) begin
      coarse <= ones;
      sel    <= 8'b0000_0001 << ones;
    end
  end

  // Encode the fine decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 6'd0;
      valid <= 1'b0;
    end else begin
      valid <= (state_next == 2'd3);
      if (state_next == 2'd3) begin
        code <= {coarse, ones};
      end
    end
  end

endmodule
