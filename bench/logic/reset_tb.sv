// Sensor logic reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real SYS_HALF_NS = 1.0e3 / 12.288 / 2.0;
  localparam real OSC_HALF_NS = 41.667;
  localparam real TCK_HALF_NS = 40.69;
  localparam int OUTPUT_BITS = 30;
  localparam logic [7:0] MIDDLE_CODE = 8'd128;
  localparam logic [7:0] STORED_CODE = 8'd77;

  logic osc_clk = 1'b0;
  logic sys_clk = 1'b0;
  logic rst_n = 1'b1;
  logic tck = 1'b0;
  logic test_mode = 1'b0;
  logic dither_en = 1'b1;
  logic tdi = 1'b0;
  logic sys_running = 1'b0;
  logic osc_running = 1'b0;
  logic tck_running = 1'b0;
  integer seed = 7;

  logic [10:0] count;
  logic valid;
  logic [7:0] dither;
  logic dith;
  logic tdo;
  logic [7:0] trim;
  wire [OUTPUT_BITS-1:0] outputs = {count, valid, dither, dith, tdo, trim};

  thermo_logic dut (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .tck(tck),
      .rst_n(rst_n),
      .test_mode(test_mode),
      .dither_en(dither_en),
      .tdi(tdi),
      .stored_code(STORED_CODE),
      .count(count),
      .valid(valid),
      .dither(dither),
      .dith(dith),
      .tdo(tdo),
      .trim(trim)
  );

  // Generate the clocks while enabled
  always begin
    wait (sys_running);
    #(SYS_HALF_NS) sys_clk = ~sys_clk;
  end

  always begin
    wait (osc_running);
    #(OSC_HALF_NS) osc_clk = ~osc_clk;
  end

  // The tester clock toggles tdi on its falling edges
  always begin
    wait (tck_running);
    #(TCK_HALF_NS) tck = ~tck;
    if (!tck) tdi = $random(seed);
  end

  integer unknowns = 0;
  integer failures = 0;
  integer strobes = 0;
  logic [OUTPUT_BITS-1:0] ever_unknown;

  // Count output bits that are X or Z
  function automatic integer unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
    integer total = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) total = total + 1;
    end
    return total;
  endfunction

  task automatic check_now(input string phase);
    integer found;
    found = unknown_bits(outputs);
    unknowns = unknowns + found;
    $display("%s: count %b valid %b dither %b dith %b tdo %b trim %b, %0d unknown bits", phase,
             count, valid, dither, dith, tdo, trim, found);
  endtask

  // Check the values that reset sets
  task automatic check_reset_values(input string phase);
    if (valid !== 1'b0 || count !== 11'd0 || dither !== 8'd0 || dith !== 1'b0 || tdo !== 1'b0 ||
        trim !== MIDDLE_CODE) begin
      failures = failures + 1;
      $display("FAIL %s: count %b valid %b dither %b dith %b tdo %b trim %b", phase, count, valid,
               dither, dith, tdo, trim);
    end
  endtask

  // Watch the outputs at every system clock edge of a phase
  task automatic watch_cycles(input string phase, input integer cycles, input bit expect_zero);
    integer found;
    ever_unknown = '0;
    repeat (cycles) begin
      @(posedge sys_clk);
      #1.0;
      for (int i = 0; i < OUTPUT_BITS; i++) begin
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
    for (int i = 0; i < OUTPUT_BITS; i++) found = found + ever_unknown[i];
    unknowns = unknowns + found;
    $display("%s: %0d cycles, %0d output bits ever unknown, count %0d, trim %0d", phase, cycles,
             found, count, trim);
  endtask

  // Stop a test that runs past its length
  // The bound is simulated time, so a stalled test ends without a result line.
  initial begin
    #1.0e6;
    $display("STALL reset test: no result by %0t", $realtime);
    $finish;
  end

  initial begin
    // Assert reset with every clock stopped
    #10.0;
    rst_n = 1'b0;
    #20.0;
    check_now("clocks stopped, reset asserted");
    check_reset_values("reset values");

    // Start the system clock with reset held
    // The oscillator and tester clock have not run yet, so only the asynchronous reset sets
    // their domains.
    sys_running = 1'b1;
    watch_cycles("system clock running, reset asserted", 40, 1'b1);
    check_reset_values("system clock running in reset");

    // Release reset with the oscillator and tester clock stopped
    #0.3 rst_n = 1'b1;
    strobes = 0;
    watch_cycles("oscillator stopped, reset released", 3 * 256 + 8, 1'b1);
    if (strobes != 2) begin
      failures = failures + 1;
      $display("FAIL %0d strobes in three windows with the oscillator stopped", strobes);
    end
    if (trim !== STORED_CODE || tdo !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL after release: trim %b tdo %b, stored code %b", trim, tdo, STORED_CODE);
    end

    // Restart the oscillator
    osc_running = 1'b1;
    strobes = 0;
    watch_cycles("oscillator running", 3 * 256, 1'b0);
    if (strobes != 3) begin
      failures = failures + 1;
      $display("FAIL %0d strobes in three windows with the oscillator running", strobes);
    end

    // Start a tester frame
    test_mode = 1'b1;
    tck_running = 1'b1;
    watch_cycles("tester frame running", 100, 1'b0);

    // Assert reset mid-window with every clock running
    #13.0 rst_n = 1'b0;
    #1.0;
    check_now("reset asserted between clock edges");
    check_reset_values("values one ns into reset");
    watch_cycles("clocks running, reset asserted again", 40, 1'b1);
    check_reset_values("clocks running in reset");

    // Release it and count again
    test_mode = 1'b0;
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
    if (trim !== STORED_CODE) begin
      failures = failures + 1;
      $display("FAIL trim %b after the second release, stored code %b", trim, STORED_CODE);
    end

    // Assert reset again mid-window with the oscillator stopped high and tck stopped
    wait (osc_clk === 1'b1);
    osc_running = 1'b0;
    tck_running = 1'b0;
    #3.0 rst_n = 1'b0;
    #5.0;
    check_now("reset asserted again, oscillator and tck stopped");
    check_reset_values("third reset values");

    $display("result unknowns %0d failures %0d", unknowns, failures);
    $finish;
  end

endmodule
