// Sensor logic top

`timescale 1ns / 1ps

module thermo_logic #(
    // Oscillator counters' value after reset, moved by the testbenches only
    parameter logic [19:0] RESET_COUNT = 20'd0
) (
    input  logic        osc_clk,
    input  logic        sys_clk,
    input  logic        tck,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        dither_en,
    input  logic        tdi,
    input  logic [7:0]  stored_code,
    output logic [10:0] count,
    output logic        valid,
    output logic [7:0]  dither,
    output logic        dith,
    output logic        tdo,
    output logic [7:0]  trim
);

  logic [19:0] rise_gray;
  logic [19:0] fall_gray;
  logic        discard;

  // Synchronize the dither enable and test_mode into the system clock
  // In test mode the counter alternates its numbers as with the dither off, so the trim
  // read sees the same mean frequency as the normal reading.
  logic dither_meta;
  logic dither_sync;
  logic test_meta;
  logic test_sync;

  always_ff @(posedge sys_clk or negedge rst_n) begin
    if (!rst_n) begin
      dither_meta <= 1'b0;
      dither_sync <= 1'b0;
      test_meta   <= 1'b0;
      test_sync   <= 1'b0;
    end else begin
      dither_meta <= dither_en;
      dither_sync <= dither_meta;
      test_meta   <= test_mode;
      test_sync   <= test_meta;
    end
  end

  wire counter_dither_en = dither_sync && !test_sync;

  // Count the oscillator in system-clock windows
  thermo_counter #(
      .RESET_COUNT(RESET_COUNT)
  ) counter (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .rst_n(rst_n),
      .dither_en(counter_dither_en),
      .count(count),
      .valid(valid),
      .dither(dither),
      .dith(dith),
      .discard(discard),
      .rise_gray(rise_gray),
      .fall_gray(fall_gray)
  );

  // Run the tester port and the trim register
  thermo_test test_logic (
      .tck(tck),
      .test_mode(test_mode),
      .tdi(tdi),
      .tdo(tdo),
      .rst_n(rst_n),
      .trim(trim),
      .sys_clk(sys_clk),
      .stored_code(stored_code),
      .rise_gray(rise_gray),
      .fall_gray(fall_gray),
      .discard(discard)
  );

endmodule
