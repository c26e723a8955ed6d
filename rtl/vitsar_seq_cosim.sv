// One input and one output vector around vitsar_seq for ngspice's d_cosim.

`timescale 1ns / 10ps

module vitsar_seq_cosim (
    input  logic [3:0]  in,     // {compare_n, compare_p, EN, CLK}
    output logic [25:0] out     // {valid, dout, strobe, dac, dac_enable, track, sample, enable}
);

  vitsar_seq seq (
      .CLK       (in[0]),
      .EN        (in[1]),
      .compare_p (in[2]),
      .compare_n (in[3]),
      .enable    (out[0]),
      .sample    (out[1]),
      .track     (out[2]),
      .dac_enable(out[3]),
      .dac       (out[13:4]),
      .strobe    (out[14]),
      .dout      (out[24:15]),
      .valid     (out[25])
  );

endmodule
