`timescale 1ns / 1ps

module tb_kairn_reset;

  localparam real PERIOD = 8.333;

  logic       clk = 1'b0;
  logic       enable;
  logic       cmp = 1'bx;
  logic       track;
  logic       cmp_clk;
  logic [8:0] ctl;
  logic [7:0] code;
  logic       valid;
  int         unknown = 0;

  kairn_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // registers start unknown and cmp floats until the comparator has fired
  task automatic look(input string when);
    logic [20:0] outputs;
    outputs = {track, cmp_clk, ctl, code, valid};
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown output %s at %.3f ns: track %b cmp_clk %b ctl %b code %b valid %b", when,
               $realtime, track, cmp_clk, ctl, code, valid);
    end
  endtask

  initial begin
    #0.1 enable = 1'b0;
    #0.4 look("at power-up with enable low");
    repeat (4) begin
      @(posedge clk) #0.5 look("in reset, clock high");
      @(negedge clk) #0.5 look("in reset, clock low");
    end

    #1.1 enable = 1'b1;
    cmp = 1'b0;
    repeat (40) begin
      @(posedge clk) #0.5 look("after release, clock high");
      @(negedge clk) #0.5 look("after release, clock low");
      cmp = $random;
    end

    #2.9 enable = 1'b0;
    #0.2 look("just after enable fell");
    repeat (2) @(posedge clk) #0.5 look("in a second reset");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
