// SAR register and conversion control of the Vitsar converter.

module vitsar_seq (
    input  logic       CLK,
    input  logic       EN,          // asynchronous, low clears everything but the plate pattern
    input  logic       enable_late, // delayed enable from the analog top, low sets the midscale pattern
    input  logic       compare_p,
    input  logic       compare_n,
    output logic       enable,
    output logic       sample,
    output logic       settle,
    output logic       track,
    output logic       dac_enable,
    output logic [9:0] dac,
    output logic       strobe,
    output logic [9:0] dout,
    output logic       valid
);

  localparam int LAST = 19;
  localparam logic [9:0] MIDSCALE = 10'b10_0000_0000;

  logic [9:0] sar;                  // trial code and decided bits
  logic       keep;                 // comparator says the input is above the trial
  logic       track_off;

  // ENABLE SYNCHRONISER
  logic en_meta;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) {enable, en_meta} <= 2'b00;
    else     {enable, en_meta} <= {en_meta, 1'b1};

  // CYCLE COUNTER
  // Starts at cycle 18, so that the two cycles after enable are hold and
  // Cb is charged before the first conversion. The first conversion after
  // enable runs while VCM still rises: it has no track and no decisions,
  // keeps the plates on the midscale pattern and gives no valid.
  logic [4:0] cycle;
  logic [4:0] next_cycle;
  logic       fresh;                // no conversion started since enable
  logic       first;                // in the first conversion after enable
  logic       live;                 // the present cycle converts
  logic       live_next;            // the cycle after the next rising edge converts

  assign next_cycle = (cycle == LAST) ? 5'd0 : cycle + 5'd1;
  assign live       = !fresh && !first;
  assign live_next  = !fresh && (!first || next_cycle == 5'd0);

  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      cycle <= 5'd18;
      fresh <= 1'b1;
      first <= 1'b0;
    end else if (enable) begin
      cycle <= next_cycle;
      if (next_cycle == 5'd0) begin
        fresh <= 1'b0;
        first <= fresh;
      end
    end

  // HALF-CYCLE PHASE
  // rise_toggle flips on every rising edge and fall_toggle follows it on the
  // falling edge, so their XOR is high in the first half of each cycle.
  logic rise_toggle, fall_toggle, first_half;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) rise_toggle <= 1'b0;
    else     rise_toggle <= ~rise_toggle;

  always_ff @(negedge CLK or negedge EN)
    if (!EN) fall_toggle <= 1'b0;
    else     fall_toggle <= rise_toggle;

  assign first_half = rise_toggle ^ fall_toggle;

  // RISING-EDGE CONTROLS
  // The reset state ties X to VCM (sample), the state from cycle 14 on, so
  // that sleep and wake move nothing. From cycle 14 X has until cycle 0 to
  // come back from the step to the midscale pattern.
  localparam int RETURN = 14;
  logic track_on, strobe_on, midscale;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      sample    <= 1'b1;
      settle    <= 1'b0;
      track_on  <= 1'b0;
      strobe_on <= 1'b0;
      dout      <= '0;
      valid     <= 1'b0;
    end else if (enable) begin
      sample    <= !live_next || (next_cycle >= RETURN) || (next_cycle <= 5'd1);
      settle    <= live_next && (next_cycle == 5'd1);
      track_on  <= live_next && (next_cycle <= 5'd2);
      strobe_on <= live_next && (next_cycle >= 5'd4) && (next_cycle <= 5'd13);
      valid     <= live_next && (next_cycle == RETURN);
      if (next_cycle == RETURN && live_next) dout <= sar;
    end

  // PLATE PATTERN
  // EN stops every clocked update, so the pattern stays frozen until the
  // analog top has discharged its boosted gates and lowers enable_late. Only
  // then does the reset set the midscale pattern with dac_enable high, which
  // the drivers hold on the plates in sleep.
  always_ff @(posedge CLK or negedge enable_late)
    if (!enable_late)
      midscale <= 1'b1;
    else if (enable) begin
      if (next_cycle == RETURN) midscale <= 1'b1;
      if (next_cycle == 5'd3 && live_next) midscale <= 1'b0;
    end

  // FALLING-EDGE CONTROLS
  // Track ends and the SAR register moves half a cycle after the rising-edge
  // controls, so no analog delay decides an order.
  assign keep = compare_n && !compare_p;

  always_ff @(negedge CLK or negedge EN)
    if (!EN) track_off <= 1'b0;
    else if (enable) track_off <= (cycle == 5'd2);

  always_ff @(negedge CLK or negedge enable_late)
    if (!enable_late) begin
      dac_enable <= 1'b1;
      sar        <= '0;
    end else if (enable) begin
      if (live)
        dac_enable <= (cycle >= 5'd3) && (cycle <= 5'd18);
      else
        dac_enable <= !(first && cycle == LAST);
      if (cycle == LAST) sar <= MIDSCALE;
      if (live && cycle >= 5'd4 && cycle <= 5'd13) begin
        sar[13 - cycle] <= keep;
        if (cycle != 5'd13) sar[12 - cycle] <= 1'b1;
      end
    end

  // OUTPUTS
  assign track  = track_on && !track_off;
  assign strobe = strobe_on && first_half;
  assign dac    = midscale ? MIDSCALE : sar;

endmodule
