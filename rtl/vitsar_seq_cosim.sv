// One input and one output vector around vitsar_seq for ngspice's d_cosim.

`timescale 1ns / 10ps

module vitsar_seq_cosim (
    input  logic [4:0]  in,     // {enable_late, compare_n, compare_p, EN, CLK}
    output logic [26:0] out     // {valid, dout, strobe, dac, dac_enable, track, settle, sample, enable}
);

  vitsar_seq seq (
      .CLK       (in[0]),
      .EN        (in[1]),
      .compare_p (in[2]),
      .compare_n (in[3]),
      .enable_late(in[4]),
      .enable    (out[0]),
      .sample    (out[1]),
      .settle    (out[2]),
      .track     (out[3]),
      .dac_enable(out[4]),
      .dac       (out[14:5]),
      .strobe    (out[15]),
      .dout      (out[25:16]),
      .valid     (out[26])
  );

endmodule
