// One input and one output vector around vitsar_seq for ngspice's d_cosim.

`timescale 1ns / 10ps

module vitsar_seq_cosim (
    input  logic [4:0]  in,     // {enable_late, compare_n, compare_p, EN, CLK}
    output logic [26:0] out     // {valid, dout, strobe, dac, dac_enable_b, track, settle, sample_b, enable}
);

  logic sample, dac_enable;
  logic [9:0] dac;

  // RESET-HIGH LINES, INVERTED
  // d_cosim holds every output low until the first event, so the operating
  // point would see the sampler and the CDAC drivers switched off. With these
  // three lines inverted, and turned back by the bridges, the operating point
  // is the reset state that EN low holds after a long sleep.
  assign out[1]    = ~sample;
  assign out[4]    = ~dac_enable;
  assign out[14]   = ~dac[9];
  assign out[13:5] = dac[8:0];

  vitsar_seq seq (
      .CLK       (in[0]),
      .EN        (in[1]),
      .compare_p (in[2]),
      .compare_n (in[3]),
      .enable_late(in[4]),
      .enable    (out[0]),
      .sample    (sample),
      .settle    (out[2]),
      .track     (out[3]),
      .dac_enable(dac_enable),
      .dac       (dac),
      .strobe    (out[15]),
      .dout      (out[25:16]),
      .valid     (out[26])
  );

endmodule
