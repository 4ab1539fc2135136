// espsub control for d_cosim

`timescale 1ns / 1ps

// Keep exactly one input and one output vector, because vlnggen
// reorders separate ports and the netlist binds bits by position.
module espsub_control_cosim (
  input  logic [8:0]  in_vec,
  output logic [17:0] out_vec
);

  espsub_control control (
    .clk    (in_vec[7]),
    .rst_n  (in_vec[8]),
    .dout   (in_vec[6:0]),
    .track  (out_vec[17]),
    .phase1 (out_vec[16]),
    .phase2 (out_vec[15]),
    .sel    (out_vec[14:7]),
    .code   (out_vec[6:1]),
    .valid  (out_vec[0])
  );

endmodule
