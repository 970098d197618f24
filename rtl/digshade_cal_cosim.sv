// d_cosim view of digshade_cal with one input and one output vector, because the cosimulation
// library orders separate ports by itself. The bench lists the nodes MSB first.

`timescale 1ns/1ps

module digshade_cal_cosim (
  input  logic [5:0]  pins,     // clk rst_n cmp a1_pin[2:0]
  output logic [10:0] drive     // code[5:0] rnd done a1[2:0]
);

  digshade_cal calibration (
    .clk    (pins[5]),
    .rst_n  (pins[4]),
    .cmp    (pins[3]),
    .a1_pin (pins[2:0]),
    .code   (drive[10:5]),
    .rnd    (drive[4]),
    .done   (drive[3]),
    .a1     (drive[2:0])
  );

endmodule
