// Pixel logic testbench
`timescale 1ns / 10ps

module pixel_logic_tb;

  localparam int Steps = 4000;
  localparam time HalfPeriod = 50ns;
  localparam int Printed = 20;

  int seed = 16180;
  int failures = 0;
  int mismatches = 0;
  int unknowns = 0;
  int checks = 0;
  int shifts = 0;
  int resets = 0;

  logic rst_n;
  logic cfg_clk;
  logic cfg_in;
  logic hit;
  wire cfg_out;
  wire hit_out;
  wire inject;
  wire inject_n;

  // reference: every bit taken since the last reset, the newest last
  bit taken[$];

  pixel_logic dut (
    .rst_n(rst_n),
    .cfg_clk(cfg_clk),
    .cfg_in(cfg_in),
    .cfg_out(cfg_out),
    .hit(hit),
    .hit_out(hit_out),
    .inject(inject),
    .inject_n(inject_n)
  );

  function automatic bit reference_mask();
    return taken.size() > 0 ? taken[taken.size() - 1] : 1'b0;
  endfunction

  function automatic bit reference_enable();
    return taken.size() > 1 ? taken[taken.size() - 2] : 1'b0;
  endfunction

  function automatic bit coin();
    return 1'($random(seed));
  endfunction

  function automatic int pick(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // Print the first failures only, and count every one.
  task automatic compare(string where, string name, logic actual, bit expected);
    if ($isunknown(actual)) begin
      unknowns++;
      if (mismatches + unknowns <= Printed)
        $display("FAIL %s at %0t: %s is %b", where, $time, name, actual);
    end else if (actual !== expected) begin
      mismatches++;
      if (mismatches + unknowns <= Printed)
        $display("FAIL %s at %0t: %s is %b, expected %b", where, $time, name, actual, expected);
    end
  endtask

  task automatic check(string where);
    bit mask;
    bit enable;
    mask = reference_mask();
    enable = reference_enable();
    checks++;
    compare(where, "hit_out", hit_out, hit && !mask);
    compare(where, "cfg_out", cfg_out, enable);
    compare(where, "inject", inject, enable);
    compare(where, "inject_n", inject_n, !enable);
    failures = mismatches + unknowns;
  endtask

  // Drive both hit levels with the configuration still, then a random one.
  task automatic sweep_hit(string where);
    hit = 1'b0;
    #1ns check(where);
    hit = 1'b1;
    #1ns check(where);
    hit = coin();
    #1ns check(where);
  endtask

  task automatic shift(bit value);
    cfg_in = value;
    #(HalfPeriod - 2ns) cfg_clk = 1'b1;
    if (rst_n) begin
      taken.push_back(value);
      shifts++;
    end
    #1ns check("shift");
    #(HalfPeriod - 1ns) cfg_clk = 1'b0;
    #2ns check("shift");
  endtask

  // Pulse rst_n at a random point of the cycle, away from the clock edges.
  task automatic reset_pulse();
    #(pick(40) * 1ns + 2ns) rst_n = 1'b0;
    taken.delete();
    resets++;
    #1ns check("reset");
    sweep_hit("in reset");
    #(pick(20) * 1ns + 1ns) rst_n = 1'b1;
    #1ns check("after reset");
  endtask

  // Clock with rst_n held low, so that nothing is taken.
  task automatic clock_in_reset();
    rst_n = 1'b0;
    taken.delete();
    resets++;
    repeat (3) shift(1'b1);
    sweep_hit("clocked in reset");
    #10ns rst_n = 1'b1;
    #1ns check("after reset");
  endtask

  initial begin
    $display("pixel_logic bench, seed %0d, %0d steps", seed, Steps);

    // Assert rst_n in the first step, not in its declaration, because an
    // initialised variable gives the register no falling edge.
    rst_n = 1'b0;
    cfg_clk = 1'b0;
    cfg_in = 1'b0;
    hit = 1'b0;

    // check the state that reset leaves
    #20ns check("power-on reset");
    sweep_hit("power-on reset");
    #20ns rst_n = 1'b1;
    #1ns check("reset released");
    sweep_hit("reset released");
    $display("reset test: %0d checks, failures %0d", checks, mismatches + unknowns);

    // mask, then unmask with injection enabled
    shift(1'b1);
    sweep_hit("masked");
    shift(1'b0);
    sweep_hit("unmasked, injection enabled");
    shift(1'b0);
    sweep_hit("unmasked, injection disabled");
    clock_in_reset();
    $display("directed test: %0d checks, failures %0d", checks, mismatches + unknowns);

    // random shifts, hits and resets
    for (int step = 1; step <= Steps; step++) begin
      case (pick(20))
        0: reset_pulse();
        1: clock_in_reset();
        2, 3, 4, 5, 6: sweep_hit("random hit");
        default: shift(coin());
      endcase
      if (step % 1000 == 0)
        $display("step %0d: %0d shifts, %0d resets, %0d checks, failures %0d",
                 step, shifts, resets, checks, mismatches + unknowns);
    end

    failures = mismatches + unknowns;
    $display("mismatches = %0d", mismatches);
    $display("unknown outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
