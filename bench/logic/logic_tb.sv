// Sensor logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real SYS_HALF_NS = 1.0e3 / 12.288 / 2.0;
  localparam real SYS_PERIOD_PS = 1.0e6 / 12.288;
  localparam int SYS_WINDOW = 256;
  localparam int TEST_WINDOW = 8192;
  localparam int FRAME_BITS = 29;
  localparam int COUNT_MAX = 2047;
  localparam logic [7:0] MIDDLE_CODE = 8'd128;
  localparam int SYS_HISTORY = 1024;
  localparam int TCK_HISTORY = 32768;
  localparam int MAX_WINDOWS = 16;
  localparam int NUMBERS = 1024;
  localparam logic [15:0] LFSR_SEED = 16'hACE1;
  localparam logic [15:0] LFSR_TAPS = 16'hB400;

  // Start the rising-edge counter 240000 edges below the top, so that it wraps
  // inside the counted window of the slow tester clock
  localparam logic [19:0] RESET_COUNT = 20'hC5680;

  // Case settings from plusargs
  string case_name;
  integer seed;
  integer half_ps;
  integer jitter_ps;
  integer stored;
  integer tck_half_ps;
  integer dither_en_value;

  logic osc_clk = 1'b0;
  logic sys_clk = 1'b0;
  logic tck = 1'b0;
  logic rst_n = 1'b1;
  logic test_mode = 1'b0;
  logic dither_en = 1'b1;
  logic tdi = 1'b0;
  logic [7:0] stored_code = 8'd0;
  logic osc_running = 1'b0;

  logic [10:0] count;
  logic valid;
  logic [7:0] dither;
  logic dith;
  logic tdo;
  logic [7:0] trim;

  thermo_logic #(
      .RESET_COUNT(RESET_COUNT)
  ) dut (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .tck(tck),
      .rst_n(rst_n),
      .test_mode(test_mode),
      .dither_en(dither_en),
      .tdi(tdi),
      .stored_code(stored_code),
      .count(count),
      .valid(valid),
      .dither(dither),
      .dith(dith),
      .tdo(tdo),
      .trim(trim)
  );

  integer failures = 0;

  // Records at each system clock and tester clock edge
  // Each holds the oscillator edges, trim changes and trim code seen before the edge's
  // registers update, and whether an oscillator edge fell at the same instant.
  longint sys_osc_at[0:SYS_HISTORY-1];
  integer sys_changes_at[0:SYS_HISTORY-1];
  logic [7:0] sys_trim_at[0:SYS_HISTORY-1];
  bit sys_coincident[0:SYS_HISTORY-1];
  bit sys_dith_at[0:SYS_HISTORY-1];
  bit sys_enable_at[0:SYS_HISTORY-1];
  longint tck_osc_at[0:TCK_HISTORY-1];
  integer tck_changes_at[0:TCK_HISTORY-1];
  logic [7:0] tck_trim_at[0:TCK_HISTORY-1];
  bit tck_coincident[0:TCK_HISTORY-1];

  function automatic integer sys_index(input integer cycle);
    return cycle % SYS_HISTORY;
  endfunction

  // Model the oscillator's half period against the trim code
  // R spans about 20 % either side of the middle code, and the period follows R.
  function automatic real half_period_ps(input logic [7:0] code);
    return half_ps * (1.0 + ($itor(code) - 128.0) / 640.0);
  endfunction

  function automatic real expected_sys_count(input logic [7:0] code);
    return SYS_WINDOW * SYS_PERIOD_PS / half_period_ps(code);
  endfunction

  function automatic longint distance(input longint a, input longint b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Generate the system clock
  initial begin
    forever #(SYS_HALF_NS) sys_clk = ~sys_clk;
  end

  // Generate the oscillator at the period of the present code
  longint osc_edges = 0;
  realtime last_osc_time = -1.0;
  realtime last_sys_time = -1.0;
  realtime last_tck_time = -1.0;
  integer step_ps;
  integer sys_cycles = 0;
  integer tck_edges = 0;

  initial begin
    wait (osc_running);
    forever begin
      step_ps = $rtoi(half_period_ps(trim));
      if (jitter_ps > 0) step_ps = step_ps + $dist_normal(seed, 0, jitter_ps);
      if (step_ps < 2) step_ps = 2;
      #(step_ps * 1.0e-3);
      if (!osc_running) wait (osc_running);
      osc_clk = ~osc_clk;
      osc_edges = osc_edges + 1;
      last_osc_time = $realtime;

      // Mark a sampling edge that fell at the same instant
      if (last_sys_time == $realtime) sys_coincident[sys_index(sys_cycles)] = 1'b1;
      if (last_tck_time == $realtime) tck_coincident[tck_edges % TCK_HISTORY] = 1'b1;
    end
  end

  // Track the trim register
  // Outside reset it may change once to the stored code after release, and otherwise
  // only a few system clock cycles after a tester window boundary that requested a load.
  integer trim_changes = 0;
  integer release_cycle = 0;
  integer grid_end = -1;
  bit expect_stored = 1'b0;
  bit reloaded = 1'b0;
  bit load_expected = 1'b0;
  logic [7:0] load_code;
  realtime load_time;
  integer load_offset;
  integer loads = 0;
  integer landing;

  always @(trim) begin
    trim_changes = trim_changes + 1;
    if (rst_n === 1'b0) begin
      if (trim !== MIDDLE_CODE) begin
        failures = failures + 1;
        $display("FAIL %s: trim %b in reset, not the middle code", case_name, trim);
      end
    end else if (expect_stored) begin
      expect_stored = 1'b0;
      reloaded = 1'b1;
      if (trim !== stored_code || sys_cycles - release_cycle > 4) begin
        failures = failures + 1;
        $display("FAIL %s: trim became %0d %0d cycles after reset release, stored code %0d",
                 case_name, trim, sys_cycles - release_cycle, stored_code);
      end else begin
        $display("stored code %0d loaded %0d cycles after reset release", trim,
                 sys_cycles - release_cycle);
      end
    end else if (load_expected) begin
      load_expected = 1'b0;
      loads = loads + 1;
      landing = (grid_end < 0) ? 9999 : ((sys_cycles - grid_end) % SYS_WINDOW + SYS_WINDOW) % SYS_WINDOW;
      if (landing >= SYS_WINDOW / 2) landing = landing - SYS_WINDOW;
      if (trim !== load_code || $realtime - load_time > 6.0 * SYS_HALF_NS + 1.0) begin
        failures = failures + 1;
        $display("FAIL %s: trim became %0d %0.1f ns after the boundary, %0d requested", case_name,
                 trim, $realtime - load_time, load_code);
      end else begin
        $display("load %0d: code %0d landed %0.1f ns after the boundary, at offset %0d of a system window",
                 loads, trim, $realtime - load_time, landing);
      end
      if (load_offset != 9999 && landing != load_offset) begin
        failures = failures + 1;
        $display("FAIL %s: load landed at offset %0d, aimed at %0d", case_name, landing,
                 load_offset);
      end
    end else begin
      failures = failures + 1;
      $display("FAIL %s: trim changed to %0d at %0.1f ns, not after a tester window boundary",
               case_name, trim, $realtime);
    end
  end

  // Check every system clock edge
  bit checking = 1'b0;
  integer first_valid = -1;
  integer sys_windows = 0;
  integer sys_discarded = 0;
  integer max_count = 0;

  // Check one system window that ends at edge window_end
  // The window counts the oscillator between the samples at its two ends' edges less two.
  task automatic check_sys_window(input integer window_end);
    longint edges;
    integer tolerance;
    integer changes;
    logic [7:0] code;
    real expected;
    edges = sys_osc_at[sys_index(window_end - 2)] - sys_osc_at[sys_index(window_end - 2 - SYS_WINDOW)];
    tolerance = sys_coincident[sys_index(window_end - 2)] +
                sys_coincident[sys_index(window_end - 2 - SYS_WINDOW)];
    changes = sys_changes_at[sys_index(window_end - 2)] -
              sys_changes_at[sys_index(window_end - 1 - SYS_WINDOW)];
    code = sys_trim_at[sys_index(window_end - 2)];
    expected = expected_sys_count(code);
    if (edges > COUNT_MAX) edges = COUNT_MAX;
    if (count > max_count) max_count = count;
    if (distance(count, edges) > tolerance) begin
      failures = failures + 1;
      $display("FAIL %s sys window at %0d: count %0d, edges %0d, tolerance %0d", case_name,
               window_end, count, edges, tolerance);
    end
    if (changes != 0) begin
      failures = failures + 1;
      $display("FAIL %s sys window at %0d: valid count %0d spans %0d trim changes", case_name,
               window_end, count, changes);
    end else if (edges < COUNT_MAX && (count < expected - 3.0 || count > expected + 3.0)) begin
      failures = failures + 1;
      $display("FAIL %s sys window at %0d: count %0d at code %0d, %0.1f expected", case_name,
               window_end, count, code, expected);
    end
    if (!reloaded) begin
      failures = failures + 1;
      $display("FAIL %s sys window at %0d: valid before the stored code loaded", case_name,
               window_end);
    end
  endtask

  // Compute the reference numbers of the dither
  // Each window takes eight steps of the 16-bit Galois LFSR from its seed, and its number is
  // the low byte.
  logic [7:0] reference_number[0:NUMBERS-1];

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

  // Check one valid system window's number and its dith pulse
  // The number is drawn on edge window_end - 259, the edge before the opening sample, from
  // the enable that the synchronizers took two edges earlier. With the dither off or in test
  // mode the numbers alternate 127 and 128 by the window's parity. A window whose enable
  // changed next to that edge may take either number.
  integer numbers_checked = 0;
  integer number_sum = 0;
  integer dith_sum = 0;
  integer alternate_windows = 0;
  integer alternate_sum = 0;
  integer alternate_runs = 0;
  integer last_alternate = -2;

  task automatic check_number(input integer window_end);
    integer window;
    integer decision;
    integer opening;
    integer dith_cycles;
    integer pulse_errors;
    bit enabled;
    bit certain;
    logic [7:0] lfsr_number;
    logic [7:0] alternate_number;
    window = (window_end - grid_end) / SYS_WINDOW;
    decision = window_end - 261;
    enabled = sys_enable_at[sys_index(decision)];
    certain = (sys_enable_at[sys_index(decision - 1)] == enabled) &&
              (sys_enable_at[sys_index(decision + 1)] == enabled);
    lfsr_number = reference_number[window % NUMBERS];
    alternate_number = (window % 2 == 0) ? 8'd127 : 8'd128;
    if (certain ? (dither !== (enabled ? lfsr_number : alternate_number))
                : (dither !== lfsr_number && dither !== alternate_number)) begin
      failures = failures + 1;
      $display("FAIL %s sys window at %0d: number %0d, reference %0d with the dither %s",
               case_name, window_end, dither, enabled ? lfsr_number : alternate_number,
               enabled ? "on" : "off");
    end

    // Check that dith was high for the first cycles of the counted window
    // sys_dith_at holds dith in the cycle before each edge, so cycle j of the window that
    // the sample at edge s opens is seen at edge s + j + 1.
    opening = window_end - 2 - SYS_WINDOW;
    dith_cycles = 0;
    pulse_errors = 0;
    for (int cycle = -1; cycle < SYS_WINDOW; cycle++) begin
      if (sys_dith_at[sys_index(opening + cycle + 1)] != (cycle >= 0 && cycle < dither))
        pulse_errors = pulse_errors + 1;
      if (cycle >= 0) dith_cycles = dith_cycles + sys_dith_at[sys_index(opening + cycle + 1)];
    end
    if (pulse_errors != 0) begin
      failures = failures + 1;
      $display("FAIL %s sys window at %0d: dith high for %0d cycles, %0d cycles differ from the first %0d of the counted window",
               case_name, window_end, dith_cycles, pulse_errors, dither);
    end
    numbers_checked = numbers_checked + 1;
    number_sum = number_sum + dither;
    dith_sum = dith_sum + dith_cycles;

    // Sum the runs of alternating windows
    if (certain && !enabled) begin
      if (window != last_alternate + 1) alternate_runs = alternate_runs + 1;
      last_alternate = window;
      alternate_windows = alternate_windows + 1;
      alternate_sum = alternate_sum + dither;
    end
  endtask

  integer window_end;
  integer predicted;
  integer index;

  always @(posedge sys_clk) begin
    sys_cycles = sys_cycles + 1;
    index = sys_index(sys_cycles);
    sys_osc_at[index] = osc_edges;
    sys_changes_at[index] = trim_changes;
    sys_trim_at[index] = trim;
    sys_coincident[index] = (last_osc_time == $realtime);
    sys_dith_at[index] = (dith === 1'b1);
    sys_enable_at[index] = (dither_en === 1'b1 && test_mode === 1'b0);
    last_sys_time = $realtime;

    // Check for unknown outputs
    if (checking && (^{count, valid, dither, dith, tdo, trim}) === 1'bx) begin
      failures = failures + 1;
      $display("FAIL %s cycle %0d: unknown output count %b valid %b number %b dith %b tdo %b trim %b",
               case_name, sys_cycles, count, valid, dither, dith, tdo, trim);
    end

    // Check the first strobe after reset
    window_end = sys_cycles - 1;
    if (rst_n === 1'b1 && valid === 1'b1 && first_valid < 0) begin
      first_valid = sys_cycles;
      grid_end = window_end;
      if (first_valid - release_cycle < 2 * SYS_WINDOW ||
          first_valid - release_cycle > 2 * SYS_WINDOW + 8) begin
        failures = failures + 1;
        $display("FAIL %s: first strobe %0d cycles after reset release", case_name,
                 first_valid - release_cycle);
      end
    end

    // Compare each window's strobe with the model
    // The model discards a window if a load landed between its two sample edges, or on the
    // edge after the later one.
    if (rst_n === 1'b1 && grid_end >= 0) begin
      if (valid === 1'b1 && (window_end - grid_end) % SYS_WINDOW != 0) begin
        failures = failures + 1;
        $display("FAIL %s cycle %0d: strobe off the window grid", case_name, sys_cycles);
      end
      if ((window_end - grid_end) % SYS_WINDOW == 0) begin
        predicted = (sys_changes_at[sys_index(window_end - 1)] ==
                     sys_changes_at[sys_index(window_end - 1 - SYS_WINDOW)]);
        sys_windows = sys_windows + 1;
        if (valid !== 1'b1) sys_discarded = sys_discarded + 1;
        if (valid !== predicted[0]) begin
          failures = failures + 1;
          $display("FAIL %s sys window at %0d: valid %b, model %0d", case_name, window_end,
                   valid, predicted);
        end
        if (valid === 1'b1) begin
          check_sys_window(window_end);
          check_number(window_end);
        end
      end
    end
  end

  // Stop a case that runs past its length
  // The bound is simulated time, so a stalled case ends without a result line.
  initial begin
    #1.0;
    #(40.0e6);
    $display("STALL %s: no result by %0t", case_name, $realtime);
    $finish;
  end

  // Reset the logic between system clock edges
  task automatic reset_logic;
    @(posedge sys_clk);
    #17.0;
    rst_n = 1'b0;
    reloaded = 1'b0;
    expect_stored = 1'b0;
    load_expected = 1'b0;
    grid_end = -1;
    first_valid = -1;
    #1.0;
    checking = 1'b1;
    if (valid !== 1'b0 || trim !== MIDDLE_CODE || tdo !== 1'b0 || dither !== 8'd0 ||
        dith !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL %s: in reset valid %b trim %b tdo %b number %b dith %b", case_name, valid,
               trim, tdo, dither, dith);
    end
    repeat (5) @(posedge sys_clk);
    #23.0;
    expect_stored = 1'b1;
    release_cycle = sys_cycles;
    rst_n = 1'b1;
  endtask

  // Run the tester clock
  // Each call ends one tck period with its rising edge, which samples tdi and
  // after which tdo shows the next position's bit.
  logic [19:0] capture_at[0:MAX_WINDOWS];
  real tck_half_ns;

  task automatic tck_rise;
    integer slot;
    tck = 1'b1;
    tck_edges = tck_edges + 1;
    slot = tck_edges % TCK_HISTORY;
    tck_osc_at[slot] = osc_edges;
    tck_changes_at[slot] = trim_changes;
    tck_trim_at[slot] = trim;
    tck_coincident[slot] = (last_osc_time == $realtime);
    last_tck_time = $realtime;
  endtask

  task automatic tck_period(input logic tdi_bit, output logic tdo_bit);
    #(tck_half_ns) tck = 1'b0;
    tdi = tdi_bit;
    #(tck_half_ns);
    tdo_bit = tdo;
    tck_rise();
  endtask

  // Move the boundary edge so that the load lands at an offset of a system window
  // The load lands on the third system clock edge after the boundary edge.
  task automatic wait_for_landing(input integer offset);
    bit found;
    found = 1'b0;
    while (!found) begin
      @(posedge sys_clk);
      #1.0;
      found = (((sys_cycles + 3 - grid_end - offset) % SYS_WINDOW) + SYS_WINDOW) % SYS_WINDOW == 0;
    end
    #19.0;
  endtask

  // Frame state
  integer frame_edge;
  integer window_index;
  bit load_started[0:MAX_WINDOWS];
  integer test_windows = 0;
  integer test_valid = 0;
  integer wrapped = 0;
  integer max_test_count = 0;
  logic [FRAME_BITS-1:0] frame_in;

  // Check the frame read on tdo, which reports the window before the present one
  task automatic check_frame(input integer window);
    integer start_edge;
    integer end_edge;
    longint edges;
    integer tolerance;
    integer changes;
    logic flag;
    logic [19:0] frame_count;
    logic [7:0] frame_code;
    logic expected_flag;
    start_edge = frame_edge + window * TEST_WINDOW - 2;
    end_edge = start_edge + TEST_WINDOW;
    edges = tck_osc_at[end_edge % TCK_HISTORY] - tck_osc_at[start_edge % TCK_HISTORY];
    tolerance = tck_coincident[end_edge % TCK_HISTORY] + tck_coincident[start_edge % TCK_HISTORY];
    changes = tck_changes_at[end_edge % TCK_HISTORY] - tck_changes_at[start_edge % TCK_HISTORY];
    {flag, frame_count, frame_code} = frame_in;
    expected_flag = (window > 0) && !load_started[window];
    test_windows = test_windows + 1;
    $display("test window %0d: flag %b, count %0d, edges %0d, code %0d, expected flag %b", window,
             flag, frame_count, edges, frame_code, expected_flag);
    if (flag !== expected_flag) begin
      failures = failures + 1;
      $display("FAIL %s test window %0d: flag %b, %b expected", case_name, window, flag,
               expected_flag);
    end
    if (flag === 1'b1) begin
      test_valid = test_valid + 1;
      if (frame_count > max_test_count) max_test_count = frame_count;
      if (capture_at[window + 1] < capture_at[window]) wrapped = 1;
      if (changes != 0) begin
        failures = failures + 1;
        $display("FAIL %s test window %0d: valid flag on a window with %0d trim changes",
                 case_name, window, changes);
      end
      if (distance(frame_count, edges) > tolerance) begin
        failures = failures + 1;
        $display("FAIL %s test window %0d: count %0d, edges %0d, tolerance %0d", case_name,
                 window, frame_count, edges, tolerance);
      end
      if (frame_code !== tck_trim_at[end_edge % TCK_HISTORY]) begin
        failures = failures + 1;
        $display("FAIL %s test window %0d: code %0d on tdo, trim %0d", case_name, window,
                 frame_code, tck_trim_at[end_edge % TCK_HISTORY]);
      end
    end
  endtask

  // Raise test_mode and run to the frame's first edge
  // test_mode is sampled by the next rising edge, and the frame starts two edges later.
  task automatic start_frame;
    logic ignored;
    test_mode = 1'b1;
    tck_period(1'b0, ignored);
    tck_period(1'b0, ignored);
    tck_period(1'b0, ignored);
    frame_edge = tck_edges;
    window_index = 0;
    load_started[0] = 1'b0;
    #0.5;
    capture_at[0] = dut.test_logic.rise_capture;
  endtask

  // Run one tester window, shifting a code in and the last window's frame out
  // offset 9999 leaves the boundary edge where it falls.
  task automatic run_window(input logic [7:0] code, input logic load, input integer offset);
    logic [8:0] shifted;
    logic bit_out;
    logic last_tdi;
    shifted = {code, load};
    frame_in = '0;
    for (int position = 0; position < TEST_WINDOW; position++) begin
      if (position < 9) last_tdi = shifted[8-position];
      else last_tdi = $random(seed);
      if (position == TEST_WINDOW - 1) begin
        // Run the boundary edge by hand
        #(tck_half_ns) tck = 1'b0;
        tdi = last_tdi;
        #(tck_half_ns);
        if (load && offset != 9999) wait_for_landing(offset);
        bit_out = tdo;
        tck_rise();
      end else begin
        tck_period(last_tdi, bit_out);
      end
      if (position < FRAME_BITS) begin
        frame_in = {frame_in[FRAME_BITS-2:0], bit_out};
      end else if (bit_out !== 1'b0) begin
        failures = failures + 1;
        $display("FAIL %s test window %0d: tdo %b at position %0d", case_name, window_index,
                 bit_out, position);
      end
    end

    // Note the load that the boundary starts
    if (load_expected) begin
      failures = failures + 1;
      $display("FAIL %s: load of code %0d never landed", case_name, load_code);
      load_expected = 1'b0;
    end
    load_started[window_index + 1] = load;
    if (load) begin
      load_expected = 1'b1;
      load_code = code;
      load_time = $realtime;
      load_offset = offset;
    end
    #0.5;
    capture_at[window_index + 1] = dut.test_logic.rise_capture;

    // Check the frame of the window before
    if (window_index > 0) check_frame(window_index - 1);
    window_index = window_index + 1;
  endtask

  // Read the last window's frame and leave test mode
  task automatic end_frame;
    logic bit_out;
    frame_in = '0;
    for (int position = 0; position < FRAME_BITS; position++) begin
      tck_period($random(seed), bit_out);
      frame_in = {frame_in[FRAME_BITS-2:0], bit_out};
    end
    if (load_expected) begin
      failures = failures + 1;
      $display("FAIL %s: load of code %0d never landed", case_name, load_code);
      load_expected = 1'b0;
    end
    check_frame(window_index - 1);
    test_mode = 1'b0;
    repeat (4) tck_period(1'b0, bit_out);
    if (tdo !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL %s: tdo %b after test mode", case_name, tdo);
    end
  endtask

  // Let the tester domain leave reset
  task automatic idle_tester(input integer periods);
    logic bit_out;
    repeat (periods) tck_period(1'b0, bit_out);
  endtask

  task automatic wait_windows(input integer windows);
    repeat (windows * SYS_WINDOW) @(posedge sys_clk);
  endtask

  // Run one case
  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("half_ps=%d", half_ps)) half_ps = 41667;
    if (!$value$plusargs("jitter_ps=%d", jitter_ps)) jitter_ps = 0;
    if (!$value$plusargs("stored=%d", stored)) stored = 77;
    if (!$value$plusargs("tck_half_ps=%d", tck_half_ps)) tck_half_ps = 40690;
    if (!$value$plusargs("dither_en=%d", dither_en_value)) dither_en_value = 1;
    tck_half_ns = tck_half_ps * 1.0e-3;
    stored_code = stored[7:0];
    dither_en = (dither_en_value != 0);
    $display("case %s: half period %0d ps, jitter %0d ps, stored code %0d, tck half period %0d ps, seed %0d",
             case_name, half_ps, jitter_ps, stored, tck_half_ps, seed);

    // Reset with the oscillator starting
    #1.0;
    osc_running = 1'b1;
    reset_logic();
    idle_tester(4);

    // Icarus compares strings in a case statement wrongly, so the cases use if.
    if (case_name == "reload") begin
      // Load a code in test mode and read it back
      wait_windows(3);
      start_frame();
      run_window(8'd200, 1'b1, 9999);
      run_window(8'd0, 1'b0, 9999);
      run_window(8'd0, 1'b0, 9999);
      end_frame();
      wait_windows(3);

      // Reset and read the stored code back
      // The tester domain leaves reset on the second tck edge after release.
      reset_logic();
      idle_tester(4);
      wait_windows(4);
      start_frame();
      run_window(8'd0, 1'b0, 9999);
      run_window(8'd0, 1'b0, 9999);
      end_frame();
    end else if (case_name == "hold_read") begin
      // Hold one code through two counted windows
      wait_windows(2);
      start_frame();
      run_window(8'd90, 1'b1, 9999);
      run_window(8'd90, 1'b0, 9999);
      run_window(8'd90, 1'b0, 9999);
      run_window(8'd90, 1'b0, 9999);
      end_frame();
    end else if (case_name == "slow_tester") begin
      // Count one whole window at the slow tester clock
      wait_windows(2);
      start_frame();
      run_window(8'd0, 1'b0, 9999);
      run_window(8'd0, 1'b0, 9999);
      end_frame();
    end else if (case_name == "tck_stopped") begin
      // Stop the tester clock and reset
      reset_logic();
      wait_windows(6);
      if (tdo !== 1'b0) begin
        failures = failures + 1;
        $display("FAIL %s: tdo %b with tck stopped", case_name, tdo);
      end
    end else if (case_name == "dither_switch") begin
      // Switch the dither off and on between clock edges, then read in test mode
      wait_windows(3);
      #29.0;
      dither_en = !dither_en;
      wait_windows(5);
      #31.0;
      dither_en = !dither_en;
      wait_windows(4);
      start_frame();
      run_window(8'd0, 1'b0, 9999);
      run_window(8'd0, 1'b0, 9999);
      end_frame();
      wait_windows(4);
    end else if (case_name == "dither_off") begin
      // Load and read a code with the dither off throughout
      wait_windows(4);
      start_frame();
      run_window(8'd170, 1'b1, 9999);
      run_window(8'd170, 1'b0, 9999);
      run_window(8'd170, 1'b0, 9999);
      run_window(8'd170, 1'b0, 9999);
      end_frame();
      wait_windows(3);
    end else if (case_name == "mid_window_load") begin
      // Land loads in the middle and around the end of system windows
      wait_windows(3);
      start_frame();
      run_window(8'd60, 1'b1, 9999);
      run_window(8'd200, 1'b1, -128);
      run_window(8'd60, 1'b1, -3);
      run_window(8'd200, 1'b1, -2);
      run_window(8'd60, 1'b1, -1);
      run_window(8'd200, 1'b1, 0);
      run_window(8'd0, 1'b0, 9999);
      run_window(8'd0, 1'b0, 9999);
      end_frame();
    end else begin
      failures = failures + 1;
      $display("FAIL unknown case %s", case_name);
    end
    wait_windows(2);

    $display("result %s sys_windows %0d sys_discarded %0d test_windows %0d test_valid %0d loads %0d wrapped %0d max_test_count %0d failures %0d",
             case_name, sys_windows, sys_discarded, test_windows, test_valid, loads, wrapped,
             max_test_count, failures);
    $display("numbers %s checked %0d number_sum %0d dith_sum %0d alternate_windows %0d alternate_sum %0d alternate_runs %0d",
             case_name, numbers_checked, number_sum, dith_sum, alternate_windows, alternate_sum,
             alternate_runs);
    $finish;
  end

endmodule
