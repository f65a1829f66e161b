`timescale 1ns / 1ps

module kairn_sar (
    input  logic       clk,
    input  logic       enable,
    input  logic       cmp,
    output logic       track,
    output logic       cmp_clk,
    output logic [8:0] ctl,
    output logic [7:0] code,
    output logic       valid
);

  logic decision;
  logic reset_n;

  kairn_decision decision_register (
      .clk     (clk),
      .reset_n (reset_n),
      .cmp     (cmp),
      .decision(decision)
  );

  kairn_sar_logic control (
      .clk     (clk),
      .enable  (enable),
      .decision(decision),
      .reset_n (reset_n),
      .track   (track),
      .cmp_clk (cmp_clk),
      .ctl     (ctl),
      .code    (code),
      .valid   (valid)
  );

endmodule

// the only register that samples cmp; code and ctl are both taken from it
module kairn_decision (
    input  logic clk,
    input  logic reset_n,
    input  logic cmp,
    output logic decision
);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) decision <= 1'b0;
    else decision <= cmp;

endmodule

module kairn_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule

module kairn_sar_logic (
    input  logic       clk,
    input  logic       enable,
    input  logic       decision,
    output logic       reset_n,
    output logic       track,
    output logic       cmp_clk,
    output logic [8:0] ctl,
    output logic [7:0] code,
    output logic       valid
);

  localparam logic [3:0] LAST = 4'd11;
  localparam logic [3:0] IDLE = 4'd15;

  logic [1:0] release_sync;
  logic [3:0] phase;
  logic [3:0] phase_next;
  logic       compare;
  logic [7:1] bits;
  logic [7:0] word;
  logic [7:0] above;
  logic [7:0] newest;
  logic [7:0] trial;
  logic       store;
  logic       load;
  logic       bits_clk;
  logic       code_clk;

  // enable low resets at once, release is synchronised
  always_ff @(posedge clk or negedge enable)
    if (!enable) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // sequencer
  assign phase_next = (phase == LAST || phase == IDLE) ? 4'd0 : phase + 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase   <= IDLE;
      track   <= 1'b0;
      compare <= 1'b0;
      valid   <= 1'b0;
    end else begin
      phase   <= phase_next;
      track   <= phase_next <= 4'd2;
      compare <= phase_next >= 4'd3 && phase_next <= 4'd10;
      valid   <= phase == LAST;
    end

  // comparator fires in the low half; compare changes only while clk is high
  assign cmp_clk = ~clk & compare;

  // stored decisions
  assign store = phase >= 4'd4 && phase <= 4'd10;
  assign load  = phase == LAST;

  kairn_clock_gate bits_gate (
      .clk   (clk),
      .enable(store),
      .gated (bits_clk)
  );

  kairn_clock_gate code_gate (
      .clk   (clk),
      .enable(load),
      .gated (code_clk)
  );

  always_ff @(posedge bits_clk or negedge reset_n)
    if (!reset_n) bits <= 7'd0;
    else bits[4'd11-phase] <= decision;

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n) code <= 8'd0;
    else code <= {bits, decision};

  // trial word: stored bits, the newest decision, the trial bit
  always_comb
    case (phase)
      4'd4:    {above, newest} = {8'b0000_0000, 8'b1000_0000};
      4'd5:    {above, newest} = {8'b1000_0000, 8'b0100_0000};
      4'd6:    {above, newest} = {8'b1100_0000, 8'b0010_0000};
      4'd7:    {above, newest} = {8'b1110_0000, 8'b0001_0000};
      4'd8:    {above, newest} = {8'b1111_0000, 8'b0000_1000};
      4'd9:    {above, newest} = {8'b1111_1000, 8'b0000_0100};
      4'd10:   {above, newest} = {8'b1111_1100, 8'b0000_0010};
      default: {above, newest} = {8'b0000_0000, 8'b0000_0000};
    endcase

  assign trial = store ? newest >> 1 : 8'b1000_0000;
  assign word  = ({bits, 1'b0} & above) | (newest & {8{decision}}) | trial;

  // thermometer decode of the two msbs
  assign ctl = {word[7] & word[6], word[7], word[7] | word[6], word[5:0]};

endmodule
