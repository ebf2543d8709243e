// Single-vector wrapper of the SAR controller for ngspice d_cosim, whose port order Verilator does not keep.
module sar_cosim (
    input  logic [4:0]  pins_in,   // d_cosim takes the MSB first: clk pd en supply_ok cmp
    output logic [11:0] pins_out   // code[4:0] bias_en filter_en cal_en rst chop strobe cal_done
);

  sar_ctrl controller (
      .clk(pins_in[4]),
      .pd(pins_in[3]),
      .en(pins_in[2]),
      .supply_ok(pins_in[1]),
      .cmp(pins_in[0]),
      .code(pins_out[11:7]),
      .bias_en(pins_out[6]),
      .filter_en(pins_out[5]),
      .cal_en(pins_out[4]),
      .rst(pins_out[3]),
      .chop(pins_out[2]),
      .strobe(pins_out[1]),
      .cal_done(pins_out[0])
  );

endmodule
