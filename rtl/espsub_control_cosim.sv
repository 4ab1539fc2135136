// espsub control for d_cosim

`timescale 1ns / 1ps

// Keep exactly one input and one output vector, because vlnggen
// reorders separate ports and the netlist binds bits by position.
module espsub_control_cosim (
  input  logic [8:0]  in_vec,
  output logic [18:0] out_vec
);

  espsub_control control (
    .clk              (in_vec[7]),
    .rst_n            (in_vec[8]),
    .dout             (in_vec[6:0]),
    .enable_track     (out_vec[18]),
    .enable_coarse    (out_vec[17]),
    .enable_fine      (out_vec[16]),
    .enable_reference (out_vec[15]),
    .sel              (out_vec[14:7]),
    .code             (out_vec[6:1]),
    .valid            (out_vec[0])
  );

endmodule
