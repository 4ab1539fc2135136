// espsub control testbench

`timescale 1ns / 1ps

module control_bench;

  localparam real PERIOD = 10.0;
  localparam int  RUNNING_FRAMES = 5;

  // Vectors from the model
  typedef struct {
    logic [6:0] coarse;
    logic [6:0] fine;
    int         code;
  } vector_t;

  vector_t vectors[$];

  logic clk = 1'b0;
  logic rst_n_a = 1'b0;
  logic rst_n_b = 1'b1;
  logic [6:0] dout_a = 7'd0;
  logic [6:0] dout_b = 7'd0;

  logic       track_a, coarse_a, fine_a, reference_a, valid_a;
  logic       track_b, coarse_b, fine_b, reference_b, valid_b;
  logic [7:0] sel_a, sel_b;
  logic [5:0] code_a, code_b;

  int failures = 0;
  int checked_codes = 0;
  int checked_frames = 0;
  logic released = 1'b0;

  espsub_control control_a (
    .clk(clk), .rst_n(rst_n_a), .dout(dout_a),
    .enable_track(track_a), .enable_coarse(coarse_a), .enable_fine(fine_a),
    .enable_reference(reference_a), .sel(sel_a), .code(code_a), .valid(valid_a)
  );

  espsub_control control_b (
    .clk(clk), .rst_n(rst_n_b), .dout(dout_b),
    .enable_track(track_b), .enable_coarse(coarse_b), .enable_fine(fine_b),
    .enable_reference(reference_b), .sel(sel_b), .code(code_b), .valid(valid_b)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Read the vector file
  task automatic read_vectors(string path);
    int file;
    int coarse;
    int fine;
    int code;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open vectors %s", path);
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%b %b %d", coarse, fine, code) != 3) $fatal(1, "unreadable vector line: %s", line);
      vectors.push_back('{coarse: 7'(coarse), fine: 7'(fine), code: code});
    end
    $fclose(file);
    if (vectors.size() == 0) $fatal(1, "no vectors in %s", path);
  endtask

  // Hand out one converter's conversions
  class Slices;
    int     next_vector;
    int     step;
    int     expected[$];
    vector_t current;

    function new(int first, int stride);
      next_vector = first;
      step = stride;
    endfunction

    function vector_t take();
      vector_t vector = vectors[next_vector % vectors.size()];
      next_vector += step;
      expected.push_back(vector.code);
      return vector;
    endfunction
  endclass

  Slices slices_a = new(0, 1);
  Slices slices_b = new(7, 3);

  function automatic real decision_delay();
    return 0.3 + real'($urandom_range(0, 3500)) / 1000.0;
  endfunction

  // Settle each slice's bit after its own decision time
  // Each SR latch moves at its own time within 4 ns of the strobe, so dout is briefly a mixture of
  // the old and the new thermometer, as on the chip.
  task automatic decide_a(logic [6:0] thermometer);
    for (int i = 0; i < 7; i++) begin
      automatic int  index = i;
      automatic real delay = decision_delay();
      fork
        begin
          #(delay);
          dout_a[index] = thermometer[index];
        end
      join_none
    end
  endtask

  task automatic decide_b(logic [6:0] thermometer);
    for (int i = 0; i < 7; i++) begin
      automatic int  index = i;
      automatic real delay = decision_delay();
      fork
        begin
          #(delay);
          dout_b[index] = thermometer[index];
        end
      join_none
    end
  endtask

  // Drive converter a
  // The coarse strobe fills the low half of state 1 and the fine strobe the high half of state 3. The
  // phase driver latches each enable through the half before its window, so the bench samples the
  // enables at the edge that opens the window.
  always @(negedge clk) begin
    if (coarse_a) begin
      slices_a.current = slices_a.take();
      decide_a(slices_a.current.coarse);
    end
  end

  always @(posedge clk) begin
    if (fine_a) begin
      decide_a(slices_a.current.fine);
    end
  end

  // Drive converter b
  always @(negedge clk) begin
    if (coarse_b) begin
      slices_b.current = slices_b.take();
      decide_b(slices_b.current.coarse);
    end
  end

  always @(posedge clk) begin
    if (fine_b) begin
      decide_b(slices_b.current.fine);
    end
  end

  // Check one converter at a rising edge
  // The outputs are sampled 1 ns before the edge, after every clock-to-output delay.
  task automatic check_converter(string name, int state, int frame, Slices slices,
                                 logic track, logic coarse, logic fine, logic reference,
                                 logic [7:0] sel, logic [5:0] code, logic valid);
    int wanted;
    if (track !== (state == 3)) fail($sformatf("%s: enable_track %b in state %0d", name, track, state));
    if (coarse !== (state == 1)) fail($sformatf("%s: enable_coarse %b in state %0d", name, coarse, state));
    if (fine !== (state == 2)) fail($sformatf("%s: enable_fine %b in state %0d", name, fine, state));
    if (reference !== (state == 1 || state == 2))
      fail($sformatf("%s: enable_reference %b in state %0d", name, reference, state));
    if (valid !== (state == 0 && frame > 0)) fail($sformatf("%s: valid %b in state %0d of frame %0d", name, valid, state, frame));
    if ($countones(sel) != 1) fail($sformatf("%s: sel %b is not one-hot", name, sel));
    if (state == 2 || state == 3) begin
      if (sel !== 8'(1 << (slices.current.code / 8)))
        fail($sformatf("%s: sel %b for coarse thermometer %b, model code %0d", name, sel,
                       slices.current.coarse, slices.current.code));
    end
    if (frame == 0 && code !== 6'd0) fail($sformatf("%s: code %0d before the first conversion", name, code));
    if (state == 0 && frame > 0) begin
      if (slices.expected.size() == 0) begin
        fail($sformatf("%s: valid with no conversion started", name));
      end else begin
        wanted = slices.expected.pop_front();
        checked_codes++;
        if (int'(code) != wanted) fail($sformatf("%s: code %0d, model %0d", name, code, wanted));
      end
    end
  endtask

  // Follow the frame from the release
  int edges_since_release = 0;
  always @(posedge clk) begin
    if (released) begin
      int state;
      int frame;
      #(PERIOD - 1.0);
      edges_since_release++;
      state = (edges_since_release - 1) % 4;
      frame = (edges_since_release - 1) / 4;
      if (valid_a !== valid_b) fail($sformatf("valid strobes differ: a %b, b %b", valid_a, valid_b));
      check_converter("a", state, frame, slices_a, track_a, coarse_a, fine_a, reference_a, sel_a, code_a, valid_a);
      check_converter("b", state, frame, slices_b, track_b, coarse_b, fine_b, reference_b, sel_b, code_b, valid_b);
      if (state == 0) checked_frames++;
    end
  end

  // Check the outputs held in reset
  task automatic check_reset(string name, logic track, logic coarse, logic fine, logic reference,
                             logic [7:0] sel, logic valid);
    if ({track, coarse, fine, reference} !== 4'b1000)
      fail($sformatf("%s: enables %b%b%b%b in reset", name, track, coarse, fine, reference));
    if (sel !== 8'b0000_0001) fail($sformatf("%s: sel %b in reset", name, sel));
    if (valid !== 1'b0) fail($sformatf("%s: valid in reset", name));
  endtask

  initial begin
    string path;
    int frames;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    read_vectors(path);
    frames = vectors.size();
    $display("bench: %0d vectors from %s", frames, path);

    // Run b alone for a while, then reset it mid-frame
    $display("bench: running converter b from its own reset");
    repeat (2) @(negedge clk);
    rst_n_b = 1'b0;
    @(negedge clk);
    rst_n_b = 1'b1;
    repeat (4 * RUNNING_FRAMES + 2) @(posedge clk);
    #3.7;
    rst_n_b = 1'b0;
    #0.1;
    check_reset("a", track_a, coarse_a, fine_a, reference_a, sel_a, valid_a);
    check_reset("b", track_b, coarse_b, fine_b, reference_b, sel_b, valid_b);

    // Release both on the same edge
    $display("bench: releasing converters a and b together");
    slices_b.expected.delete();
    @(negedge clk);
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    released = 1'b1;

    // Convert every vector
    repeat (4 * (frames + 2)) @(posedge clk);
    #(PERIOD);
    $display("bench: %0d frames, %0d codes checked", checked_frames, checked_codes);
    if (checked_codes < 2 * frames) fail($sformatf("only %0d of %0d codes checked", checked_codes, 2 * frames));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
