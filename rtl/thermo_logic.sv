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
    input  logic        tdi,
    input  logic [7:0]  stored_code,
    output logic [10:0] count,
    output logic        valid,
    output logic        tdo,
    output logic [7:0]  trim
);

  logic [19:0] rise_gray;
  logic [19:0] fall_gray;
  logic        discard;

  // Count the oscillator in system-clock windows
  thermo_counter #(
      .RESET_COUNT(RESET_COUNT)
  ) counter (
      .osc_clk(osc_clk),
      .sys_clk(sys_clk),
      .rst_n(rst_n),
      .count(count),
      .valid(valid),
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
