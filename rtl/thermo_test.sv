// Test-mode logic and trim register

`timescale 1ns / 1ps

module thermo_test (
    input  logic        tck,
    input  logic        test_mode,
    input  logic        tdi,
    output logic        tdo,
    input  logic        rst_n,
    output logic [7:0]  trim,
    input  logic        sys_clk,
    input  logic [7:0]  stored_code,
    input  logic [19:0] rise_gray,
    input  logic [19:0] fall_gray,
    output logic        discard
);

  localparam int unsigned WIDTH = 20;
  localparam logic [12:0] LAST_POSITION = 13'd8191;
  localparam logic [12:0] LOAD_POSITION = 13'd8;
  localparam logic [7:0] MIDDLE_CODE = 8'd128;
  localparam int unsigned FRAME_BITS = 1 + WIDTH + 8;

  // Convert Gray code to binary
  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
    for (int i = 0; i < WIDTH; i++) begin
      to_binary[i] = ^(gray >> i);
    end
  endfunction

  // Assert reset at once and release it on each domain's own clock
  // A tester clock stopped through reset keeps its domain in reset, so tdo stays low.
  logic [1:0] tck_reset_sync;
  logic [1:0] sys_reset_sync;

  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) tck_reset_sync <= 2'b00;
    else tck_reset_sync <= {tck_reset_sync[0], 1'b1};
  end

  always_ff @(posedge sys_clk or negedge rst_n) begin
    if (!rst_n) sys_reset_sync <= 2'b00;
    else sys_reset_sync <= {sys_reset_sync[0], 1'b1};
  end

  wire tck_reset_n = tck_reset_sync[1];
  wire sys_reset_n = sys_reset_sync[1];

  // Synchronize the tester domain's inputs
  // The Gray buses change one bit at a time, and the acknowledge toggles. The trim bus
  // is read back only at the end of a window in which it did not change.
  logic             test_meta;
  logic             test_sync;
  logic             test_active;
  logic [WIDTH-1:0] rise_meta;
  logic [WIDTH-1:0] rise_sync;
  logic [WIDTH-1:0] fall_meta;
  logic [WIDTH-1:0] fall_sync;
  logic             acknowledge_meta;
  logic             acknowledge_sync;
  logic [7:0]       trim_meta;
  logic [7:0]       trim_sync;
  logic             acknowledge;

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) begin
      test_meta        <= 1'b0;
      test_sync        <= 1'b0;
      test_active      <= 1'b0;
      rise_meta        <= '0;
      rise_sync        <= '0;
      fall_meta        <= '0;
      fall_sync        <= '0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
      trim_meta        <= '0;
      trim_sync        <= '0;
    end else begin
      test_meta        <= test_mode;
      test_sync        <= test_meta;
      test_active      <= test_sync;
      rise_meta        <= rise_gray;
      rise_sync        <= rise_meta;
      fall_meta        <= fall_gray;
      fall_sync        <= fall_meta;
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
      trim_meta        <= trim;
      trim_sync        <= trim_meta;
    end
  end

  // Start the frame at test_mode's synchronized rise
  wire frame_start = test_sync && !test_active;

  // Count the position within the window
  logic [12:0] position;
  wire window_end = test_active && (position == LAST_POSITION);

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) position <= '0;
    else if (!test_active) position <= '0;
    else position <= position + 13'd1;
  end

  // Shift tdi into the shadow register
  // Positions 0 to 7 carry the code, most significant bit first, and position 8 the load enable.
  logic [8:0] shadow;
  wire [7:0] shadow_code = shadow[8:1];
  wire shadow_load = shadow[0];

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) shadow <= '0;
    else if (!test_active) shadow <= '0;
    else if (position <= LOAD_POSITION) shadow <= {shadow[7:0], tdi};
  end

  // Request a trim load at the window boundary
  // The held code does not change while a request is pending, so it needs no Gray code.
  // A load enable that meets a pending request is dropped, and the code field on tdo shows it.
  logic       request;
  logic [7:0] code_hold;
  wire pending = (request != acknowledge_sync);
  wire load_start = window_end && shadow_load && !pending;

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) begin
      request   <= 1'b0;
      code_hold <= MIDDLE_CODE;
    end else if (load_start) begin
      request   <= !request;
      code_hold <= shadow_code;
    end
  end

  // Difference the captures modulo 2^20
  // A sum past 20 bits saturates, which the windows of the stated tester clock range never reach.
  logic [WIDTH-1:0] rise_capture;
  logic [WIDTH-1:0] fall_capture;
  logic [WIDTH-1:0] rise_delta;
  logic [WIDTH-1:0] fall_delta;
  logic [WIDTH:0]   window_sum;
  logic [WIDTH-1:0] window_count;

  always_comb begin
    rise_delta = to_binary(rise_sync) - rise_capture;
    fall_delta = to_binary(fall_sync) - fall_capture;
    window_sum = {1'b0, rise_delta} + {1'b0, fall_delta};
  end

  assign window_count = window_sum[WIDTH] ? '1 : window_sum[WIDTH-1:0];

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) begin
      rise_capture <= '0;
      fall_capture <= '0;
    end else if (frame_start || window_end) begin
      rise_capture <= to_binary(rise_sync);
      fall_capture <= to_binary(fall_sync);
    end
  end

  // Mark the window discarded
  // The first window of a frame, the window that a load starts and every window that
  // sees a pending load are discarded.
  logic window_discarded;

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) window_discarded <= 1'b1;
    else if (frame_start || !test_active) window_discarded <= 1'b1;
    else if (window_end) window_discarded <= load_start || pending;
    else if (pending) window_discarded <= 1'b1;
  end

  // Shift the frame out on tdo
  // Position 0 carries the valid flag, positions 1 to 20 the count and positions 21 to 28
  // the trim code, most significant bit first.
  logic [FRAME_BITS-1:0] frame_out;

  always_ff @(posedge tck or negedge tck_reset_n) begin
    if (!tck_reset_n) frame_out <= '0;
    else if (!test_active || frame_start) frame_out <= '0;
    else if (window_end) frame_out <= {!(window_discarded || pending), window_count, trim_sync};
    else frame_out <= {frame_out[FRAME_BITS-2:0], 1'b0};
  end

  assign tdo = frame_out[FRAME_BITS-1];

  // Synchronize the request
  logic request_meta;
  logic request_sync;

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
    end
  end

  // Load the trim register
  // After reset it loads the stored code once, then the tester's codes.
  logic trim_loaded;
  logic trim_load;

  always_ff @(posedge sys_clk or negedge sys_reset_n) begin
    if (!sys_reset_n) begin
      trim        <= MIDDLE_CODE;
      trim_loaded <= 1'b0;
      trim_load   <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      trim_load <= 1'b0;
      if (!trim_loaded) begin
        trim        <= stored_code;
        trim_loaded <= 1'b1;
        trim_load   <= 1'b1;
      end else if (request_sync != acknowledge) begin
        trim        <= code_hold;
        acknowledge <= request_sync;
        trim_load   <= 1'b1;
      end
    end
  end

  // Discard the counter's window until the stored code is in and after every load
  assign discard = trim_load || !trim_loaded;

endmodule
