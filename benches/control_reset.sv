// espsub control reset test

`timescale 1ns / 1ps

module control_reset;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'b1;
  logic [6:0] dout = 7'bx;

  logic       enable_track, enable_coarse, enable_fine, enable_reference, valid;
  logic [7:0] sel;
  logic [5:0] code;

  logic [18:0] outputs;
  logic [18:0] unknown = 19'd0;
  int          samples = 0;

  espsub_control control (
    .clk(clk), .rst_n(rst_n), .dout(dout),
    .enable_track(enable_track), .enable_coarse(enable_coarse), .enable_fine(enable_fine),
    .enable_reference(enable_reference), .sel(sel), .code(code), .valid(valid)
  );

  assign outputs = {enable_track, enable_coarse, enable_fine, enable_reference, sel, code, valid};

  always #5 if (clock_running) clk = ~clk;

  // Note every output bit that is ever unknown
  task automatic sample(string when);
    logic [18:0] now;
    now = {19{1'b0}};
    for (int i = 0; i < 19; i++) now[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    if (now != 0) $display("unknown outputs %b %s", now, when);
    unknown |= now;
    samples++;
  endtask

  initial begin
    // Assert reset with the clock stopped and dout unknown
    $display("reset: asserting rst_n with the clock stopped and dout unknown");
    #2 rst_n = 1'b0;
    #1 sample("in reset before any clock edge");

    // Clock through reset
    $display("reset: clocking in reset");
    clock_running = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1 sample("in reset after a clock edge");
    end

    // Release on a falling edge
    // dout stays unknown until the first coarse strobe, in the low half of state 1, as the slices' SR
    // latches are after power-up.
    @(negedge clk);
    rst_n = 1'b1;
    $display("reset: released, dout unknown until the first coarse strobe");
    repeat (2) begin
      @(posedge clk);
      #1 sample("after release, before the first strobe");
    end

    // Convert known thermometers
    $display("reset: converting known thermometers");
    repeat (16) begin
      @(negedge clk);
      dout = 7'($urandom_range(0, 127));
      #1 sample("after the first strobe");
      @(posedge clk);
      #1 sample("after the first strobe");
    end

    // Assert reset again mid-frame, asynchronously
    #2.3 rst_n = 1'b0;
    #0.2 sample("just after an asynchronous reset");

    $display("reset: %0d samples", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
