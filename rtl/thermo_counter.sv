// Oscillator window counter

`timescale 1ns / 1ps

module thermo_counter #(
    // Counter value after reset. The testbench moves it near the top of the
    // range so that the modulo difference across a wrap is exercised.
    parameter logic [19:0] RESET_COUNT = 20'd0
) (
    input  logic        osc_clk,
    input  logic        sys_clk,
    input  logic        rst_n,
    // Dither enable, synchronous to sys_clk
    input  logic        dither_en,
    output logic [10:0] count,
    output logic        valid,
    // Number of the window on count, and the oscillator's dither leg
    output logic [7:0]  dither,
    output logic        dith,
    // Discard request and Gray buses for the test logic
    input  logic        discard,
    output logic [19:0] rise_gray,
    output logic [19:0] fall_gray
);

  localparam int unsigned WIDTH = 20;
  localparam logic [10:0] COUNT_MAX = 11'd2047;
  localparam logic [15:0] LFSR_SEED = 16'hACE1;
  localparam logic [15:0] LFSR_TAPS = 16'hB400;
  localparam logic [7:0] LOW_NUMBER = 8'd127;
  localparam logic [7:0] HIGH_NUMBER = 8'd128;

  // Window phase of the edge that samples the buses for the capture at phase 255
  localparam logic [7:0] SAMPLE_PHASE = 8'd253;

  // Convert between binary and Gray code
  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] binary);
    to_gray = binary ^ (binary >> 1);
  endfunction

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
    for (int i = 0; i < WIDTH; i++) begin
      to_binary[i] = ^(gray >> i);
    end
  endfunction

  // Advance the Galois LFSR by one window's eight steps
  function automatic logic [15:0] lfsr_advance(input logic [15:0] state);
    lfsr_advance = state;
    for (int step = 0; step < 8; step++) begin
      lfsr_advance = (lfsr_advance >> 1) ^ (lfsr_advance[0] ? LFSR_TAPS : 16'h0000);
    end
  endfunction

  // Assert reset at once and release it on each domain's own clock
  // A stopped oscillator keeps its counters in reset, so their captures stay constant.
  logic [1:0] rise_reset_sync;
  logic [1:0] fall_reset_sync;
  logic [1:0] sys_reset_sync;

  always_ff @(posedge osc_clk or negedge rst_n) begin
    if (!rst_n) rise_reset_sync <= 2'b00;
    else rise_reset_sync <= {rise_reset_sync[0], 1'b1};
  end

  always_ff @(negedge osc_clk or negedge rst_n) begin
    if (!rst_n) fall_reset_sync <= 2'b00;
    else fall_reset_sync <= {fall_reset_sync[0], 1'b1};
  end

  always_ff @(posedge sys_clk or negedge rst_n) begin
    if (!rst_n) sys_reset_sync <= 2'b00;
    else sys_reset_sync <= {sys_reset_sync[0], 1'b1};
  end

  wire rise_reset_n = rise_reset_sync[1];
  wire fall_reset_n = fall_reset_sync[1];
  wire sys_reset_n = sys_reset_sync[1];

  // Count rising edges
  // The Gray code has its own register, so the synchronizers never see a decoder glitch.
  logic [WIDTH-1:0] rise_binary;

  always_ff @(posedge osc_clk or negedge rise_reset_n) begin
    if (!rise_reset_n) begin
      rise_binary <= RESET_COUNT;
      rise_gray   <= to_gray(RESET_COUNT);
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray   <= to_gray(rise_binary + 1'b1);
    end
  end

  // Count falling edges
  logic [WIDTH-1:0] fall_binary;

  always_ff @(negedge osc_clk or negedge fall_reset_n) begin
    if (!fall_reset_n) begin
      fall_binary <= RESET_COUNT;
      fall_gray   <= to_gray(RESET_COUNT);
    end else begin
      fall_binary <= fall_binary + 1'b1;
      fall_gray   <= to_gray(fall_binary + 1'b1);
    end
  end

  // Synchronize both Gray buses
  logic [WIDTH-1:0] rise_meta;
  logic [WIDTH-1:0] rise_sync;
  logic [WIDTH-1:0] fall_meta;
  logic [WIDTH-1:0] fall_sync;

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
    end
  end

  // Divide the window
  logic [7:0] window_phase;
  wire window_end = (window_phase == 8'd255);

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) window_phase <= 8'd0;
    else window_phase <= window_phase + 8'd1;
  end

  // Difference the captures modulo 2^20
  logic [WIDTH-1:0] rise_capture;
  logic [WIDTH-1:0] fall_capture;
  logic [WIDTH-1:0] rise_now;
  logic [WIDTH-1:0] fall_now;
  logic [WIDTH-1:0] rise_delta;
  logic [WIDTH-1:0] fall_delta;
  logic [WIDTH:0]   window_sum;

  always_comb begin
    rise_now   = to_binary(rise_sync);
    fall_now   = to_binary(fall_sync);
    rise_delta = rise_now - rise_capture;
    fall_delta = fall_now - fall_capture;
    window_sum = {1'b0, rise_delta} + {1'b0, fall_delta};
  end

  // Delay the discard request
  // The buses reach the window logic two cycles late, so a load that lands in the last
  // cycle of a window falls into the next window's count, and the delay discards that one.
  logic discard_delay;
  logic window_dirty;

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) discard_delay <= 1'b1;
    else discard_delay <= discard;
  end

  // Draw each window's number
  // The number changes on the edge before the window's opening sample, where the pulse is
  // low whatever the number. The LFSR steps in every mode, so window n after reset always
  // has the same number, and with the dither off the numbers alternate 127 and 128. The
  // closing window's number is kept until its count loads, three edges after the next draw.
  logic [15:0] lfsr;
  logic        alternate;
  logic [7:0]  number;
  logic [7:0]  closing_number;
  wire number_step = (window_phase == SAMPLE_PHASE - 8'd1);
  wire [15:0] lfsr_next = lfsr_advance(lfsr);

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) begin
      lfsr           <= LFSR_SEED;
      alternate      <= 1'b0;
      number         <= '0;
      closing_number <= '0;
    end else if (number_step) begin
      lfsr           <= lfsr_next;
      alternate      <= !alternate;
      number         <= dither_en ? lfsr_next[7:0] : (alternate ? HIGH_NUMBER : LOW_NUMBER);
      closing_number <= number;
    end
  end

  // Drive the dither leg for the first cycles of the counted window
  // The pulse rises on the edge that samples the buses for the opening capture and falls
  // the number of cycles later, at most 255, so it lies wholly inside the counted window.
  wire [7:0] pulse_cycle = window_phase - SAMPLE_PHASE;

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) dith <= 1'b0;
    else dith <= (pulse_cycle < number);
  end

  // Load the count, discarding the first window and any marked one
  logic primed;

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) begin
      rise_capture <= '0;
      fall_capture <= '0;
      primed       <= 1'b0;
      window_dirty <= 1'b0;
      count        <= '0;
      valid        <= 1'b0;
      dither       <= '0;
    end else begin
      valid <= 1'b0;
      if (window_end) begin
        rise_capture <= rise_now;
        fall_capture <= fall_now;
        primed       <= 1'b1;
        window_dirty <= 1'b0;
        if (primed && !window_dirty && !discard_delay) begin
          count  <= (window_sum > {10'd0, COUNT_MAX}) ? COUNT_MAX : window_sum[10:0];
          dither <= closing_number;
          valid  <= 1'b1;
        end
      end else if (discard_delay) begin
        window_dirty <= 1'b1;
      end
    end
  end

endmodule
