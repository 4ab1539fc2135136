// espsub conversion control

module espsub_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] dout,
  output logic       enable_track,
  output logic       enable_coarse,
  output logic       enable_fine,
  output logic       enable_reference,
  output logic [7:0] sel,
  output logic [5:0] code,
  output logic       valid
);

  logic [1:0] state;
  logic [1:0] state_next;
  logic [2:0] coarse;
  logic [2:0] ones;
  logic       converted;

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
  // The phase driver latches each enable and takes every window edge from
  // its own clock, so an enable only has to settle within half a clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= 2'd3;
      enable_track     <= 1'b1;
      enable_coarse    <= 1'b0;
      enable_fine      <= 1'b0;
      enable_reference <= 1'b0;
    end else begin
      state            <= state_next;
      enable_track     <= (state_next == 2'd3);
      enable_coarse    <= (state_next == 2'd1);
      enable_fine      <= (state_next == 2'd2);
      enable_reference <= (state_next == 2'd1) || (state_next == 2'd2);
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
  // valid waits for the first coarse decision, because the state 0 that
  // follows reset closes no conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      converted <= 1'b0;
      code      <= 6'd0;
      valid     <= 1'b0;
    end else begin
      if (state_next == 2'd2) begin
        converted <= 1'b1;
      end
      valid <= (state_next == 2'd0) && converted;
      if (state_next == 2'd0) begin
        code <= {coarse, ones};
      end
    end
  end

endmodule
