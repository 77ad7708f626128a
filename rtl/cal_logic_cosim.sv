// vlnggen reorders separate ports, so d_cosim sees one vector each way
module cal_logic_cosim (
    input  logic [2:0]  in,
    output logic [21:0] out
);

  cal_logic logic_core (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .cmp      (in[2]),
      .pre      (out[20]),
      .chop     (out[19]),
      .strobe   (out[18]),
      .sample   (out[21]),
      .therm    (out[17:11]),
      .bin      (out[10:8]),
      .done     (out[7]),
      .range_err(out[6]),
      .code     (out[5:0])
  );

endmodule
