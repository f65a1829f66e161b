`timescale 1ns / 1ps

// d_cosim binds ports as one input and one output vector, most significant bit first
module kairn_sar_cosim (
    input  logic [2:0]  in,
    output logic [20:0] out
);

  logic       reset_n;
  logic       track;
  logic       cmp_clk;
  logic [8:0] ctl;
  logic [7:0] code;
  logic       valid;
  integer     codes;

  kairn_sar_logic control (
      .clk     (in[2]),
      .enable  (in[1]),
      .decision(in[0]),
      .reset_n (reset_n),
      .track   (track),
      .cmp_clk (cmp_clk),
      .ctl     (ctl),
      .code    (code),
      .valid   (valid)
  );

  assign out = {reset_n, track, cmp_clk, ctl, valid, code};

  initial codes = $fopen("codes.txt", "w");

  // valid is stable over the low half
  always @(negedge in[2])
    if (valid) begin
      $fdisplay(codes, "%.4f %0d", $realtime, code);
      $fflush(codes);
    end

endmodule
