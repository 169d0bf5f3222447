// Window counter testbench

`timescale 1ns / 1ps

module counter_tb;

  localparam real SYS_HALF_NS = 1.0e3 / 12.288 / 2.0;
  localparam int WINDOW = 256;
  localparam int COUNT_MAX = 2047;
  localparam logic [19:0] WRAP_START = 20'hFFC00;
  localparam int HISTORY = 512;
  localparam int NUMBERS = 1024;
  localparam logic [15:0] LFSR_SEED = 16'hACE1;
  localparam logic [15:0] LFSR_TAPS = 16'hB400;

  // Case settings from plusargs
  string case_name;
  integer seed;
  integer half_ps;
  integer alternate_half_ps;
  integer switch_edges;
  integer jitter_ps;
  integer duty_ps;
  integer windows;
  integer dither_en_value;
  integer dither_half_ps;

  logic osc_clk = 1'b0;
  logic sys_clk = 1'b0;
  logic rst_n = 1'b1;
  logic osc_running = 1'b0;
  logic dither_en = 1'b1;

  logic [10:0] count;
  logic valid;
  logic [7:0] dither;
  logic dith;
  logic [10:0] wrap_count;
  logic wrap_valid;
  logic [7:0] wrap_dither;
  logic wrap_dith;

  thermo_counter dut (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .rst_n(rst_n),
      .dither_en(dither_en),
      .count(count),
      .valid(valid),
      .dither(dither),
      .dith(dith),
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
      .dither_en(dither_en),
      .count(wrap_count),
      .valid(wrap_valid),
      .dither(wrap_dither),
      .dith(wrap_dith),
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
  real osc_phase = 0.0;
  real osc_rate;
  real wait_ns;
  realtime phase_time;

  // Toggle the oscillator and mark a sampling edge that fell at the same instant
  task automatic toggle_osc;
    osc_clk = ~osc_clk;
    osc_edges = osc_edges + 1;
    last_osc_time = $realtime;
    if (last_sys_time == $realtime) coincident[sys_cycles%HISTORY] = 1'b1;
  endtask

  initial begin
    wait (osc_running);
    active_half_ps = half_ps;
    edges_to_switch = switch_edges;
    if (dither_half_ps == 0) begin
      forever begin
        step_ps = active_half_ps + (osc_clk ? duty_ps : -duty_ps);
        if (jitter_ps > 0) step_ps = step_ps + $dist_normal(seed, 0, jitter_ps);
        if (step_ps < 2) step_ps = 2;
        #(step_ps * 1.0e-3);
        toggle_osc();

        // Alternate between two rates
        if (switch_edges > 0) begin
          edges_to_switch = edges_to_switch - 1;
          if (edges_to_switch == 0) begin
            active_half_ps = (active_half_ps == half_ps) ? alternate_half_ps : half_ps;
            edges_to_switch = switch_edges / 2 + $unsigned($random(seed)) % switch_edges;
          end
        end
      end
    end else begin
      // Run faster while dith is high
      // The phase carries across each change of rate, so a window with dith high for
      // d cycles gains d times the step over its base count.
      forever begin
        osc_rate = 1.0e3 / ((dith === 1'b1) ? dither_half_ps : half_ps);
        wait_ns = (1.0 - osc_phase) / osc_rate;
        phase_time = $realtime;
        fork
          #(wait_ns);
          @(dith);
        join_any
        disable fork;
        if ($realtime - phase_time >= wait_ns - 0.0005) begin
          toggle_osc();
          osc_phase = 0.0;
        end else begin
          osc_phase = osc_phase + ($realtime - phase_time) * osc_rate;
        end
      end
    end
  end

  // Compute the reference numbers of the dither
  // Each window takes eight steps of the 16-bit Galois LFSR from its seed, and its number is
  // the low byte. The first sixteen are checked against a written-out list as well.
  logic [7:0] reference_number[0:NUMBERS-1];
  logic [7:0] listed_number[0:15] = '{8'd196, 8'd98, 8'd59, 8'd13, 8'd187, 8'd119, 8'd31, 8'd191,
                                      8'd195, 8'd58, 8'd253, 8'd58, 8'd202, 8'd162, 8'd55, 8'd3};

  initial begin : reference
    logic [15:0] state;
    logic lsb;
    state = LFSR_SEED;
    for (int window = 0; window < NUMBERS; window++) begin
      for (int step = 0; step < 8; step++) begin
        lsb = state[0];
        state = state >> 1;
        if (lsb) state = state ^ LFSR_TAPS;
      end
      reference_number[window] = state[7:0];
    end
  end

  // Expect the LFSR's number with the dither on, and 127 and 128 in turn with it off
  function automatic logic [7:0] expected_number(input integer window);
    if (dither_en_value != 0) return reference_number[window % NUMBERS];
    return (window % 2 == 0) ? 8'd127 : 8'd128;
  endfunction

  // Check every system clock cycle
  longint edges_at[0:HISTORY-1];
  realtime time_at[0:HISTORY-1];
  bit dith_at[0:HISTORY-1];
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
  integer window_index;
  integer dith_cycles;
  integer pulse_errors;
  integer number_sum = 0;
  integer dith_sum = 0;
  integer lowest_number = 255;
  integer highest_number = 0;
  logic [7:0] number;
  real expected_count;

  function automatic longint minimum(input longint a, input longint b);
    return (a < b) ? a : b;
  endfunction

  function automatic longint distance(input longint a, input longint b);
    return (a > b) ? a - b : b - a;
  endfunction

  always @(posedge sys_clk) begin
    sys_cycles = sys_cycles + 1;
    edges_at[sys_cycles%HISTORY] = osc_edges;
    time_at[sys_cycles%HISTORY] = $realtime;
    dith_at[sys_cycles%HISTORY] = (dith === 1'b1);
    coincident[sys_cycles%HISTORY] = (last_osc_time == $realtime);
    last_sys_time = $realtime;

    // Note a window in which the wrapping instance passed the top of its range
    // Every capture after the first one closes a checked window.
    if (wrap_dut.rise_capture < rise_capture) rise_wrapped = 1'b1;
    if (wrap_dut.fall_capture < fall_capture) fall_wrapped = 1'b1;
    rise_capture = wrap_dut.rise_capture;
    fall_capture = wrap_dut.fall_capture;

    // Compare the two instances
    if (valid !== wrap_valid || dith !== wrap_dith ||
        (valid === 1'b1 && (count !== wrap_count || dither !== wrap_dither))) begin
      failures = failures + 1;
      $display("FAIL %s cycle %0d: count %0d number %0d valid %b dith %b, wrapping instance %0d number %0d valid %b dith %b",
               case_name, sys_cycles, count, dither, valid, dith, wrap_count, wrap_dither,
               wrap_valid, wrap_dith);
    end
    if ((^{count, valid, dither, dith}) === 1'bx) begin
      failures = failures + 1;
      $display("FAIL %s cycle %0d: unknown output count %b valid %b number %b dith %b", case_name,
               sys_cycles, count, valid, dither, dith);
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
        end

        // Check the window's number against the reference
        // The first strobe after reset carries window 0, the first number drawn.
        window_index = (sys_cycles - first_valid_cycle) / WINDOW;
        number = expected_number(window_index);
        if (dither !== number) begin
          failures = failures + 1;
          $display("FAIL %s window %0d: number %0d, reference %0d", case_name, checked, dither,
                   number);
        end

        // Check that dith was high for the first cycles of the counted window
        // dith_at holds dith in the cycle before each edge, so cycle j of the window that
        // the sample at edge s opens is seen at edge s + j + 1.
        dith_cycles = 0;
        pulse_errors = 0;
        for (int cycle = -1; cycle < WINDOW; cycle++) begin
          if (dith_at[(sample_cycle - WINDOW + cycle + 1)%HISTORY] != (cycle >= 0 && cycle < number))
            pulse_errors = pulse_errors + 1;
          if (cycle >= 0) dith_cycles = dith_cycles + dith_at[(sample_cycle - WINDOW + cycle + 1)%HISTORY];
        end
        if (pulse_errors != 0) begin
          failures = failures + 1;
          $display("FAIL %s window %0d: dith high for %0d cycles, %0d cycles differ from the first %0d of the counted window",
                   case_name, checked, dith_cycles, pulse_errors, number);
        end

        // Check the count against the base rate and the number's steps
        // Without jitter the phase is carried, so the count lies within one of the expectation.
        // The 0.02 covers the rounding of the oscillator's edges to whole picoseconds.
        if (dither_half_ps > 0) begin
          expected_count = (time_at[sample_cycle%HISTORY] - time_at[(sample_cycle-WINDOW)%HISTORY]) *
                           (1.0e3 / half_ps + number * (1.0e3 / dither_half_ps - 1.0e3 / half_ps) / WINDOW);
          if (count < expected_count - 1.02 - tolerance || count > expected_count + 1.02 + tolerance) begin
            failures = failures + 1;
            $display("FAIL %s window %0d: count %0d at number %0d, %0.2f expected", case_name,
                     checked, count, number, expected_count);
          end
        end
        $display("window %0d: count %0d, edges %0d, tolerance %0d, number %0d, dith cycles %0d",
                 checked, count, window_edges, tolerance, dither, dith_cycles);
        number_sum = number_sum + dither;
        dith_sum = dith_sum + dith_cycles;
        if (dither < lowest_number) lowest_number = dither;
        if (dither > highest_number) highest_number = dither;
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
    if (!$value$plusargs("dither_en=%d", dither_en_value)) dither_en_value = 1;
    if (!$value$plusargs("dither_half_ps=%d", dither_half_ps)) dither_half_ps = 0;
    dither_en = (dither_en_value != 0);
    $display("case %s: half period %0d ps, jitter %0d ps, duty offset %0d ps, seed %0d",
             case_name, half_ps, jitter_ps, duty_ps, seed);
    $display("dither enable %0d, half period %0d ps while dith is high", dither_en_value,
             dither_half_ps);

    // Check the reference against the listed numbers
    #0.5;
    for (int window = 0; window < 16; window++) begin
      if (reference_number[window] !== listed_number[window]) begin
        failures = failures + 1;
        $display("FAIL %s: reference number %0d is %0d, listed %0d", case_name, window,
                 reference_number[window], listed_number[window]);
      end
    end

    // Assert reset before the first clock edge
    #0.5;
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
    $display("result %s windows %0d saturated %0d wrapped %0d count_sum %0d edge_sum %0d number_sum %0d dith_sum %0d numbers %0d to %0d failures %0d",
             case_name, checked, saturated, rise_wrapped && fall_wrapped, count_sum, edge_sum,
             number_sum, dith_sum, lowest_number, highest_number, failures);
    $finish;
  end

endmodule
