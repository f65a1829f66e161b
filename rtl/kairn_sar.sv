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

  // sequencer states, one flip-flop changing a cycle; count[3] is compare itself
  localparam logic [3:0] TRACK0 = 4'b0000;
  localparam logic [3:0] TRACK1 = 4'b0001;
  localparam logic [3:0] TRACK2 = 4'b0011;
  localparam logic [3:0] BIT7 = 4'b1011;
  localparam logic [3:0] BIT6 = 4'b1111;
  localparam logic [3:0] BIT5 = 4'b1101;
  localparam logic [3:0] BIT4 = 4'b1001;
  localparam logic [3:0] BIT3 = 4'b1000;
  localparam logic [3:0] BIT2 = 4'b1010;
  localparam logic [3:0] BIT1 = 4'b1110;
  localparam logic [3:0] BIT0 = 4'b1100;
  localparam logic [3:0] LOAD = 4'b0100;
  localparam logic [8:0] MIDSCALE = 9'b011_000000;

  logic [1:0] release_sync;
  logic       run;
  logic [3:0] count;
  logic [3:0] count_next;
  logic       loaded;
  logic [7:0] word;
  // kept apart in synthesis, so that cmp meets only the final selection
  (* keep *) logic [8:0] ctl_if_one;
  (* keep *) logic [8:0] ctl_if_zero;
  logic [8:0] ctl_from_midscale;
  logic [8:0] held;
  logic       ctl_clk;
  logic       code_clk;

  // enable low resets at once, release is synchronised
  always_ff @(posedge clk or negedge enable)
    if (!enable) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // sequencer
  always_comb
    case (count)
      TRACK0:  count_next = TRACK1;
      TRACK1:  count_next = TRACK2;
      TRACK2:  count_next = BIT7;
      BIT7:    count_next = BIT6;
      BIT6:    count_next = BIT5;
      BIT5:    count_next = BIT4;
      BIT4:    count_next = BIT3;
      BIT3:    count_next = BIT2;
      BIT2:    count_next = BIT1;
      BIT1:    count_next = BIT0;
      BIT0:    count_next = LOAD;
      LOAD:    count_next = TRACK0;
      // unused codes rejoin through 0010, a first track cycle without valid, so that no code is
      // loaded and no stale code is strobed; the dac returns to mid-scale on the way
      4'b0010: count_next = TRACK1;
      default: count_next = 4'b0010;
    endcase

  // the counter holds TRACK0 until run rises, so run rises only while it holds
  always_ff @(posedge clk or negedge run)
    if (!run) count <= TRACK0;
    else count <= count_next;

  // run in both decodes keeps track low and valid quiet all through reset
  assign track = run & ~count[3] & ~count[2];
  assign valid = run & loaded & (count == TRACK0);

  // comparator fires in the low half; count[3] changes only while clk is high
  assign cmp_clk = ~clk & count[3];

  // sar word; the register holds b6 where ctl8 would be, and t3 is taken from it after b7
  assign word = {held[7], held[7] ? held[8] : held[6], held[5:0]};

  // the decision of a state is kept and the next bit tried at its closing edge; the final word
  // stays on the dac through LOAD and TRACK0, after which the dac returns to mid-scale, as it
  // does from 0010
  function automatic logic [8:0] next_ctl(input logic [3:0] at, input logic [7:0] now,
                                          input logic decision);
    logic [7:0] trial;
    int         decided;
    case (at)
      BIT7: decided = 7;
      BIT6: decided = 6;
      BIT5: decided = 5;
      BIT4: decided = 4;
      BIT3: decided = 3;
      BIT2: decided = 2;
      BIT1: decided = 1;
      BIT0: decided = 0;
      default: decided = -1;
    endcase
    trial = now;
    if (decided == 7) trial = {decision, 7'b100_0000};
    else if (decided >= 0) begin
      trial[decided] = decision;
      if (decided > 0) trial[decided-1] = 1'b1;
    end else trial = 8'b1000_0000;
    return {trial[6], trial[7], trial[7] | trial[6], trial[5:0]};
  endfunction

  // both outcomes are decoded ahead of the decision, so that cmp only selects between them
  assign ctl_if_one  = next_ctl(count, word, 1'b1);
  assign ctl_if_zero = next_ctl(count, word, 1'b0);

  // ctl is registered from cmp, so the dac sees one clock-to-q after the edge, and t3 one gate
  // more. Each decision reaches the dac and the code through one register only: b7 through t2,
  // b6 through t1 while b7 is clear and through the b6 register behind t3 once it is set.
  // The gate opens in BIT7 to BIT0, TRACK0 and 0010. The return to mid-scale waits for the edge
  // after TRACK0, so that it never races track's rise and switches the strips while the drivers
  // still hold them.
  kairn_clock_gate ctl_gate (
      .clk   (clk),
      .enable(count[3] | (~count[2] & ~count[0])),
      .gated (ctl_clk)
  );

  // held relative to mid-scale, so that every bit resets low; the kit's set flip-flop is about
  // 0.6 ns slower from its clock at the slow corner
  always_ff @(posedge ctl_clk or negedge run)
    if (!run) ctl_from_midscale <= 9'd0;
    else ctl_from_midscale <= (cmp ? ctl_if_one : ctl_if_zero) ^ MIDSCALE;

  assign held = ctl_from_midscale ^ MIDSCALE;
  assign ctl = {held[7] & held[8], held[7:0]};

  // output word, and a flag so that valid waits for the first code after enable
  kairn_clock_gate code_gate (
      .clk   (clk),
      .enable(count == LOAD),
      .gated (code_clk)
  );

  always_ff @(posedge code_clk or negedge run)
    if (!run) begin
      code   <= 8'd0;
      loaded <= 1'b0;
    end else begin
      code   <= word;
      loaded <= 1'b1;
    end

endmodule
