// Top of the synthesised gain table for ngspice's d_cosim, with one input and one output vector.
`timescale 1ps / 1ps

module gain_table_cosim (
  input  wire [8:0] controls,   // clk rst_n cs_n sdi state[4:0], from the highest bit
  output wire [17:0] steer
);

  gain_table logic_table (
    .clk   (controls[8]),
    .rst_n (controls[7]),
    .cs_n  (controls[6]),
    .sdi   (controls[5]),
    .state (controls[4:0]),
    .steer (steer)
  );

endmodule
