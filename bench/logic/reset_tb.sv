// Window counter reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real SYS_HALF_NS = 1.0e3 / 12.288 / 2.0;
  localparam real OSC_HALF_NS = 41.667;

  logic osc_clk = 1'b0;
  logic sys_clk = 1'b0;
  logic rst_n = 1'b1;
  logic sys_running = 1'b0;
  logic osc_running = 1'b0;

  logic [10:0] count;
  logic valid;
  wire [11:0] outputs = {count, valid};

  thermo_counter dut (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .rst_n(rst_n),
      .count(count),
      .valid(valid)
  );

  // Generate both clocks while enabled
  always begin
    wait (sys_running);
    #(SYS_HALF_NS) sys_clk = ~sys_clk;
  end

  always begin
    wait (osc_running);
    #(OSC_HALF_NS) osc_clk = ~osc_clk;
  end

  integer unknowns = 0;
  integer failures = 0;
  integer strobes = 0;
  logic [11:0] ever_unknown;

  // Count output bits that are X or Z
  function automatic integer unknown_bits(input logic [11:0] outputs);
    integer total = 0;
    for (int i = 0; i < 12; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) total = total + 1;
    end
    return total;
  endfunction

  task automatic check_now(input string phase);
    integer found;
    found = unknown_bits(outputs);
    unknowns = unknowns + found;
    $display("%s: count %b valid %b, %0d unknown bits", phase, count, valid, found);
  endtask

  // Watch the outputs at every system clock edge of a phase
  task automatic watch_cycles(input string phase, input integer cycles, input bit expect_zero);
    integer found;
    ever_unknown = '0;
    repeat (cycles) begin
      @(posedge sys_clk);
      #1.0;
      for (int i = 0; i < 12; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
      end
      if (valid === 1'b1) begin
        strobes = strobes + 1;
        if (expect_zero && count !== 11'd0) begin
          failures = failures + 1;
          $display("FAIL %s: count %0d with the oscillator stopped", phase, count);
        end
      end
    end
    found = 0;
    for (int i = 0; i < 12; i++) found = found + ever_unknown[i];
    unknowns = unknowns + found;
    $display("%s: %0d cycles, %0d output bits ever unknown, count %0d", phase, cycles, found,
             count);
  endtask

  // Stop a test that runs past its length
  // The bound is simulated time, so a stalled test ends without a result line.
  initial begin
    #1.0e6;
    $display("STALL reset test: no result by %0t", $realtime);
    $finish;
  end

  initial begin
    // Assert reset with both clocks stopped
    #10.0;
    rst_n = 1'b0;
    #20.0;
    check_now("clocks stopped, reset asserted");
    if (valid !== 1'b0 || count !== 11'd0) begin
      failures = failures + 1;
      $display("FAIL reset values: count %b valid %b", count, valid);
    end

    // Start the system clock with reset held
    // The oscillator has not run yet, so only the asynchronous reset sets its domains.
    sys_running = 1'b1;
    watch_cycles("system clock running, reset asserted", 40, 1'b1);

    // Release reset with the oscillator stopped
    #0.3 rst_n = 1'b1;
    strobes = 0;
    watch_cycles("oscillator stopped, reset released", 3 * 256 + 8, 1'b1);
    if (strobes != 2) begin
      failures = failures + 1;
      $display("FAIL %0d strobes in three windows with the oscillator stopped", strobes);
    end

    // Restart the oscillator
    osc_running = 1'b1;
    strobes = 0;
    watch_cycles("oscillator running", 3 * 256, 1'b0);
    if (strobes != 3) begin
      failures = failures + 1;
      $display("FAIL %0d strobes in three windows with the oscillator running", strobes);
    end

    // Assert reset mid-window with both clocks running
    repeat (100) @(posedge sys_clk);
    #13.0 rst_n = 1'b0;
    #1.0;
    check_now("reset asserted between clock edges");
    if (valid !== 1'b0 || count !== 11'd0) begin
      failures = failures + 1;
      $display("FAIL values one ns into reset: count %b valid %b", count, valid);
    end
    watch_cycles("clocks running, reset asserted again", 40, 1'b1);

    // Release it and count again
    #0.7 rst_n = 1'b1;
    strobes = 0;
    watch_cycles("clocks running, reset released", 3 * 256 + 8, 1'b0);
    if (strobes != 2) begin
      failures = failures + 1;
      $display("FAIL %0d strobes in three windows after reset", strobes);
    end
    if (count < 11'd495 || count > 11'd505) begin
      failures = failures + 1;
      $display("FAIL count %0d after reset, 500 expected", count);
    end

    // Assert reset again mid-window with the oscillator stopped high
    wait (osc_clk === 1'b1);
    osc_running = 1'b0;
    #3.0 rst_n = 1'b0;
    #5.0;
    check_now("reset asserted again, oscillator stopped high");
    if (valid !== 1'b0 || count !== 11'd0) begin
      failures = failures + 1;
      $display("FAIL second reset values: count %b valid %b", count, valid);
    end

    $display("result unknowns %0d failures %0d", unknowns, failures);
    $finish;
  end

endmodule
