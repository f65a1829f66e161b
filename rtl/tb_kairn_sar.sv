`timescale 1ns / 1ps

module tb_kairn_sar;

  localparam real PERIOD = 8.333;
  localparam real LSB = 1.8 / 256.0;
  localparam int MIDSCALE = 9'b011000000;

  logic       clk = 1'b0;
  logic       enable = 1'b0;
  logic       cmp = 1'b0;
  logic       track;
  logic       cmp_clk;
  logic [8:0] ctl;
  logic [7:0] code;
  logic       valid;

  real        vin = 0.0;
  real        held = 0.0;
  real        queue[$];
  int         failures = 0;
  int         conversions = 0;
  int         cycle = 0;
  int         track_fall_cycle = -100;
  int         valid_cycles = 0;
  int         compares = 0;
  int         upset = -1;

  kairn_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  `include "kairn_ideal.svh"

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns: %s", $realtime, what);
  endtask

  // behavioural sampling switch and dac
  always @(negedge track) begin
    held = vin;
    if (enable) begin
      queue.push_back(held);
      track_fall_cycle = cycle;
      compares = 0;
    end
  end

  // behavioural comparator with its sr latch
  always @(posedge cmp_clk) begin
    real level;
    level = -0.9 + dac_units(ctl) * LSB;
    compares++;
    cmp <= #1.5 held > level;
  end

  // code and strobe
  always @(posedge clk) begin
    #0.1;
    if (valid) begin
      valid_cycles++;
      if (valid_cycles > 1) fail("valid high for more than one cycle");
      if (queue.size() == 0) fail("valid with no sample taken");
      else begin
        real sampled;
        sampled = queue.pop_front();
        conversions++;
        if (code != ideal_code(sampled))
          fail($sformatf("input %.5f V read %0d, expected %0d", sampled, code, ideal_code(sampled)));
        if (cycle - track_fall_cycle != 9)
          fail($sformatf("valid %0d cycles after the sampling edge", cycle - track_fall_cycle));
        if (compares != 8) fail($sformatf("%0d comparator clocks in the conversion", compares));
      end
    end else valid_cycles = 0;
  end

  // the dac must not move at the edge that raises track, or it would race the drivers' release
  always @(posedge clk) begin
    logic       track_before;
    logic [8:0] ctl_before;
    track_before = track;
    ctl_before = ctl;
    #(PERIOD / 2 - 0.1);
    if (enable && !track_before && track === 1'b1 && ctl !== ctl_before && cycle != upset)
      fail("dac moved at the edge that raised track");
  end

  // outputs while enable is low
  always @(negedge clk)
    if (!enable) begin
      if (track !== 1'b0) fail("track not low while disabled");
      if (cmp_clk !== 1'b0) fail("comparator clocked while disabled");
      if (valid !== 1'b0) fail("valid while disabled");
      if (ctl !== MIDSCALE) fail("dac not at mid-scale while disabled");
    end

  task automatic convert(input real v);
    vin = v;
    wait (track === 1'b1);
    @(negedge track);
    vin = 0.0;
    repeat (8) @(posedge clk);
  endtask

  task automatic disable_for(input int cycles, input real skew);
    #(skew);
    enable = 1'b0;
    queue.delete();
    repeat (cycles) @(posedge clk);
    #(skew);
    enable = 1'b1;
  endtask

  int seed = 17;
  logic [3:0] UNUSED[4] = '{4'b0010, 4'b0101, 4'b0110, 4'b0111};

  initial begin
    repeat (3) @(posedge clk);
    #1.3 enable = 1'b1;

    // edges of the range
    convert(-0.95);
    convert(-0.9 + 0.5 * LSB);
    convert(-0.9 + 1.5 * LSB);
    convert(0.5 * LSB);
    convert(-0.5 * LSB);
    convert(0.9 - 1.5 * LSB);
    convert(0.9 - 0.5 * LSB);
    convert(0.95);

    // every code once, half an lsb above its lower threshold
    for (int c = 0; c < 256; c++) convert(-0.9 + (c + 0.5) * LSB);

    // random inputs
    for (int i = 0; i < 200; i++) convert(-0.9 + 1.8 * $dist_uniform(seed, 0, 100000) / 100000.0);

    // enable dropped at every cycle of a conversion
    for (int offset = 0; offset < 12; offset++) begin
      wait (track === 1'b1);
      @(posedge track);
      repeat (offset) @(posedge clk);
      disable_for(1 + offset % 4, 0.7 + 0.3 * offset);
      convert(-0.9 + 1.8 * $dist_uniform(seed, 0, 100000) / 100000.0);
      convert(-0.9 + 1.8 * $dist_uniform(seed, 0, 100000) / 100000.0);
    end

    // each unused counter code deposited after three decisions near the top of the range and in
    // the load cycle; the conversion under way is lost, and the counter must be sampling again
    // within one conversion, with the dac back at mid-scale for the next input just above it
    foreach (UNUSED[index]) for (int at = 3; at <= 8; at += 5) begin
      wait (track === 1'b1);
      vin = 0.8;
      @(negedge track);
      repeat (at) @(posedge clk);
      #1.0 dut.count = UNUSED[index];
      upset = cycle;
      if (queue.size() != 1) fail($sformatf("%0d samples under way at an upset", queue.size()));
      queue.delete();
      vin = 0.05 + 0.1 * $dist_uniform(seed, 0, 100000) / 100000.0;
      @(negedge track);
      if (cycle - upset > 12)
        fail($sformatf("sampling again %0d cycles after code %b", cycle - upset, UNUSED[index]));
      repeat (8) @(posedge clk);
    end

    repeat (14) @(posedge clk);
    if (conversions < 8 + 256 + 200 + 24 + 2 * $size(UNUSED)) fail($sformatf("only %0d conversions judged", conversions));
    if (queue.size() != 0) fail($sformatf("%0d samples never read out", queue.size()));
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
