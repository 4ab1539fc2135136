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
  logic       capture_window;
  logic       capture_gate;
  logic       load_window;
  logic       load_gate;
  logic [6:0] coarse_thermometer;
  logic [8:0] thermometer;
  logic [8:1] mended;
  logic [7:0] fine_count;
  logic       converted;

  // Count a pair of slices, one-hot
  function automatic logic [2:0] count_pair(input logic [1:0] bits);
    return {&bits, ^bits, ~|bits};
  endfunction

  // Add two one-hot counts
  function automatic logic [7:0] add_counts(input logic [7:0] first, input logic [7:0] second);
    logic [7:0] sum;
    sum = 8'd0;
    for (int i = 0; i < 8; i++) begin
      for (int j = 0; i + j < 8; j++) begin
        sum[i + j] = sum[i + j] | (first[i] & second[j]);
      end
    end
    return sum;
  endfunction

  // Count slices above threshold from their pair counts
  function automatic logic [7:0] count_slices(input logic [2:0] low, input logic [2:0] middle,
                                              input logic [2:0] high, input logic top);
    return add_counts(add_counts({5'd0, low}, {5'd0, middle}),
                      add_counts({5'd0, high}, {6'd0, top, ~top}));
  endfunction

  // Encode a one-hot count
  function automatic logic [2:0] encode(input logic [7:0] hot);
    logic [2:0] value;
    value = 3'd0;
    for (int i = 0; i < 8; i++) begin
      if (hot[i]) begin
        value = value | 3'(i);
      end
    end
    return value;
  endfunction

  assign state_next = state + 2'd1;
  assign fine_count = count_slices(count_pair(dout[1:0]), count_pair(dout[3:2]),
                                   count_pair(dout[5:4]), dout[6]);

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

  // Open the coarse latches in the high half of state 2
  // The coarse decision may reach dout only just before the rising edge that starts state 2, so the
  // latches take it while the clock is high in state 2 and close at the falling edge, 5 ns before
  // the fine strobe can move dout. The window comes from a falling-edge register, so the gate never
  // changes while the clock is high.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      capture_window <= 1'b0;
    end else begin
      capture_window <= (state == 2'd1);
    end
  end

  assign capture_gate = clk & capture_window;

  // Hold the coarse thermometer
  // The latches have no reset, because a reset on a latch enable would let rst_n reach sel through
  // them. The select ignores them until the first coarse decision instead.
  always_latch begin
    if (capture_gate) begin
      coarse_thermometer = dout;
    end
  end

  // Mend single bubbles by a vote of three neighbours
  // The vote takes a set decision below slice 1 and a clear one above slice 7. A bubble two or more
  // slices wide is not mended, so more than one select bit is set and the mux joins those taps for
  // that conversion.
  assign thermometer = {1'b0, coarse_thermometer, 1'b1};
  assign mended[8] = 1'b0;
  for (genvar k = 1; k < 8; k++) begin : vote
    assign mended[k] = (thermometer[k - 1] & thermometer[k]) | (thermometer[k - 1] & thermometer[k + 1])
                     | (thermometer[k] & thermometer[k + 1]);
  end

  // Select the taps at the top of the mended thermometer
  assign sel[0] = ~(mended[1] & converted);
  for (genvar c = 1; c < 8; c++) begin : select
    assign sel[c] = mended[c] & ~mended[c + 1] & converted;
  end

  // Count conversions and flag each code
  // valid and code wait for the first coarse decision, because the state 0
  // that follows reset closes no conversion and dout is still unknown there.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      converted <= 1'b0;
      valid     <= 1'b0;
    end else begin
      if (state_next == 2'd2) begin
        converted <= 1'b1;
      end
      valid <= (state_next == 2'd0) && converted;
    end
  end

  // Open the code registers' clock for the rising edge that ends state 3
  // The code registers load once a frame, so their clock is gated rather than their input held by a
  // multiplexer at every edge. The window comes from a falling-edge register, as the coarse
  // latches' does, so the gate never changes while the clock is high.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      load_window <= 1'b0;
    end else begin
      load_window <= (state == 2'd3) && converted;
    end
  end

  assign load_gate = clk & load_window;

  // Encode the fine decision
  always_ff @(posedge load_gate or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'd0;
    end else begin
      code <= {encode(sel), encode(fine_count)};
    end
  end

endmodule
