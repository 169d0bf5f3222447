// Window counter testbench

`timescale 1ns / 1ps

module counter_tb;

  localparam real SYS_HALF_NS = 1.0e3 / 12.288 / 2.0;
  localparam int WINDOW = 256;
  localparam int COUNT_MAX = 2047;
  localparam logic [19:0] WRAP_START = 20'hFFC00;
  localparam int HISTORY = 512;

  // Case settings from plusargs
  string case_name;
  integer seed;
  integer half_ps;
  integer alternate_half_ps;
  integer switch_edges;
  integer jitter_ps;
  integer duty_ps;
  integer windows;

  logic osc_clk = 1'b0;
  logic sys_clk = 1'b0;
  logic rst_n = 1'b1;
  logic osc_running = 1'b0;

  logic [10:0] count;
  logic valid;
  logic [10:0] wrap_count;
  logic wrap_valid;

  thermo_counter dut (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .rst_n(rst_n),
      .count(count),
      .valid(valid),
      .discard(1'b0),
      .rise_gray(),
      .fall_gray()
  );

  // Start near the top of the range so that both counters wrap early
  thermo_counter #(
      .RESET_COUNT(WRAP_START)
  ) wrap_dut (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .rst_n(rst_n),
      .count(wrap_count),
      .valid(wrap_valid),
      .discard(1'b0),
      .rise_gray(),
      .fall_gray()
  );

  // Generate the system clock
  initial begin
    forever #(SYS_HALF_NS) sys_clk = ~sys_clk;
  end

  // Generate the oscillator and count its edges
  longint osc_edges = 0;
  realtime last_osc_time = -1.0;
  realtime last_sys_time = -1.0;
  integer sys_cycles = 0;
  bit coincident[0:HISTORY-1];
  integer edges_to_switch;
  integer active_half_ps;
  integer step_ps;

  initial begin
    wait (osc_running);
    active_half_ps = half_ps;
    edges_to_switch = switch_edges;
    forever begin
      step_ps = active_half_ps + (osc_clk ? duty_ps : -duty_ps);
      if (jitter_ps > 0) step_ps = step_ps + $dist_normal(seed, 0, jitter_ps);
      if (step_ps < 2) step_ps = 2;
      #(step_ps * 1.0e-3);
      osc_clk = ~osc_clk;
      osc_edges = osc_edges + 1;
      last_osc_time = $realtime;

      // Mark a sampling edge that fell at the same instant
      if (last_sys_time == $realtime) coincident[sys_cycles%HISTORY] = 1'b1;

      // Alternate between two rates
      if (switch_edges > 0) begin
        edges_to_switch = edges_to_switch - 1;
        if (edges_to_switch == 0) begin
          active_half_ps = (active_half_ps == half_ps) ? alternate_half_ps : half_ps;
          edges_to_switch = switch_edges / 2 + $unsigned($random(seed)) % switch_edges;
        end
      end
    end
  end

  // Check every system clock cycle
  longint edges_at[0:HISTORY-1];
  longint window_edges;
  longint expected;
  longint count_sum = 0;
  longint edge_sum = 0;
  integer last_valid_cycle = -1;
  integer first_valid_cycle = -1;
  integer sample_cycle;
  integer checked = 0;
  integer failures = 0;
  integer saturated = 0;
  integer tolerance;
  logic [19:0] rise_capture = '0;
  logic [19:0] fall_capture = '0;
  bit rise_wrapped = 1'b0;
  bit fall_wrapped = 1'b0;

  function automatic longint minimum(input longint a, input longint b);
    return (a < b) ? a : b;
  endfunction

  function automatic longint distance(input longint a, input longint b);
    return (a > b) ? a - b : b - a;
  endfunction

  always @(posedge sys_clk) begin
    sys_cycles = sys_cycles + 1;
    edges_at[sys_cycles%HISTORY] = osc_edges;
    coincident[sys_cycles%HISTORY] = (last_osc_time == $realtime);
    last_sys_time = $realtime;

    // Note a window in which the wrapping instance passed the top of its range
    // Every capture after the first one closes a checked window.
    if (wrap_dut.rise_capture < rise_capture) rise_wrapped = 1'b1;
    if (wrap_dut.fall_capture < fall_capture) fall_wrapped = 1'b1;
    rise_capture = wrap_dut.rise_capture;
    fall_capture = wrap_dut.fall_capture;

    // Compare the two instances
    if (valid !== wrap_valid || (valid === 1'b1 && count !== wrap_count)) begin
      failures = failures + 1;
      $display("FAIL %s cycle %0d: count %0d valid %b, wrapping instance %0d valid %b",
               case_name, sys_cycles, count, valid, wrap_count, wrap_valid);
    end
    if ((^{count, valid}) === 1'bx) begin
      failures = failures + 1;
      $display("FAIL %s cycle %0d: unknown output count %b valid %b", case_name, sys_cycles,
               count, valid);
    end

    // Check each new window
    // A count seen here was loaded one edge ago from buses sampled two edges before that.
    if (valid === 1'b1) begin
      sample_cycle = sys_cycles - 3;
      if (first_valid_cycle < 0) begin
        first_valid_cycle = sys_cycles;
      end else if (sys_cycles - last_valid_cycle != WINDOW) begin
        failures = failures + 1;
        $display("FAIL %s cycle %0d: strobe %0d cycles after the last one", case_name,
                 sys_cycles, sys_cycles - last_valid_cycle);
      end
      last_valid_cycle = sys_cycles;

      if (sample_cycle - WINDOW < 1) begin
        failures = failures + 1;
        $display("FAIL %s cycle %0d: strobe before a whole window had run", case_name,
                 sys_cycles);
      end else begin
        window_edges = edges_at[sample_cycle%HISTORY] - edges_at[(sample_cycle-WINDOW)%HISTORY];
        expected = minimum(window_edges, COUNT_MAX);
        if (window_edges > COUNT_MAX) saturated = saturated + 1;
        tolerance = coincident[sample_cycle%HISTORY] + coincident[(sample_cycle-WINDOW)%HISTORY];
        if (distance(count, expected) > tolerance) begin
          failures = failures + 1;
          $display("FAIL %s window %0d: count %0d, edges %0d, tolerance %0d", case_name,
                   checked, count, window_edges, tolerance);
        end else begin
          $display("window %0d: count %0d, edges %0d, tolerance %0d", checked, count,
                   window_edges, tolerance);
        end
        count_sum = count_sum + count;
        edge_sum = edge_sum + window_edges;
        checked = checked + 1;
      end
    end
  end

  // Stop a case that runs past its length
  // The bound is simulated time, so a stalled case ends without a result line.
  initial begin
    #1.0;
    #((windows + 8) * WINDOW * 2.0 * SYS_HALF_NS);
    $display("STALL %s: no result by %0t", case_name, $realtime);
    $finish;
  end

  // Run one case
  integer phase_ps;
  integer release_cycle;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("half_ps=%d", half_ps)) half_ps = 41667;
    if (!$value$plusargs("alternate_half_ps=%d", alternate_half_ps)) alternate_half_ps = half_ps;
    if (!$value$plusargs("switch_edges=%d", switch_edges)) switch_edges = 0;
    if (!$value$plusargs("jitter_ps=%d", jitter_ps)) jitter_ps = 0;
    if (!$value$plusargs("duty_ps=%d", duty_ps)) duty_ps = 0;
    if (!$value$plusargs("windows=%d", windows)) windows = 10;
    $display("case %s: half period %0d ps, jitter %0d ps, duty offset %0d ps, seed %0d",
             case_name, half_ps, jitter_ps, duty_ps, seed);

    // Assert reset before the first clock edge
    #1.0;
    rst_n = 1'b0;

    // Start the oscillator at a random phase
    if (!$value$plusargs("phase_ps=%d", phase_ps)) phase_ps = $unsigned($random(seed)) % 81380;
    #(phase_ps * 1.0e-3);
    osc_running = 1'b1;

    // Release reset between clock edges
    #(5 * 2 * SYS_HALF_NS + 17.0);
    rst_n = 1'b1;
    release_cycle = sys_cycles;

    // Run the discarded window and the checked ones
    repeat ((windows + 2) * WINDOW + 8) @(posedge sys_clk);

    if (first_valid_cycle - release_cycle < 2 * WINDOW ||
        first_valid_cycle - release_cycle > 2 * WINDOW + 8) begin
      failures = failures + 1;
      $display("FAIL %s: first strobe %0d cycles after reset release", case_name,
               first_valid_cycle - release_cycle);
    end
    if (checked != windows + 1) begin
      failures = failures + 1;
      $display("FAIL %s: %0d windows checked, %0d expected", case_name, checked, windows + 1);
    end
    if (saturated == 0 && distance(count_sum, edge_sum) > 1) begin
      failures = failures + 1;
      $display("FAIL %s: counts sum to %0d, edges to %0d", case_name, count_sum, edge_sum);
    end
    $display("result %s windows %0d saturated %0d wrapped %0d count_sum %0d edge_sum %0d failures %0d",
             case_name, checked, saturated, rise_wrapped && fall_wrapped, count_sum, edge_sum,
             failures);
    $finish;
  end

endmodule
