// Reset test of the two-channel control: no output of either channel may be unknown once reset is asserted

`timescale 1ns / 1ps

// TRIP of each channel is unknown whenever its comparator is not discharging. SW and REFRESH
// are unknown from power-up through each reset and its auto-zero, and known from the middle
// of the warm-ups. Any edge of SW, x to 0 included, is a hit of one channel, so SW turns known
// while neither channel is armed. The clock always runs.

module gavrel_pingpong_reset_tb;

  localparam real PeriodNs = 10.0;
  localparam real TripDelayNs = 40.1 * 15.0 - 6.4;
  localparam int ExpectedCode = int'($floor(TripDelayNs / PeriodNs)) + 1;

  logic clk = 1'b0;
  logic rst_n, sw, refresh, trip_a, trip_b;
  logic charge_a, discharge_a, az_pre_a, az_inv_a, valid_a, ready_a, overflow_a;
  logic charge_b, discharge_b, az_pre_b, az_inv_b, valid_b, ready_b, overflow_b;
  logic [6:0] code_a, code_b;

  gavrel_pingpong dut (.*);

  always #(PeriodNs / 2) clk = !clk;

  int checks = 0, failures = 0;
  bit watching = 1'b0;
  string phase = "power-up";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %.3f ns: %s", phase, $realtime, what);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so
  // the reduction XOR, which is x for any x or z bit, is used instead.
  task automatic check_outputs();
    check((^{charge_a, discharge_a, az_pre_a, az_inv_a, code_a, valid_a, ready_a, overflow_a}) !== 1'bx,
          $sformatf("channel A: CHARGE %b DISCHARGE %b AZ_PRE %b AZ_INV %b code %b VALID %b READY %b OVERFLOW %b, expected no x or z",
                    charge_a, discharge_a, az_pre_a, az_inv_a, code_a, valid_a, ready_a, overflow_a));
    check((^{charge_b, discharge_b, az_pre_b, az_inv_b, code_b, valid_b, ready_b, overflow_b}) !== 1'bx,
          $sformatf("channel B: CHARGE %b DISCHARGE %b AZ_PRE %b AZ_INV %b code %b VALID %b READY %b OVERFLOW %b, expected no x or z",
                    charge_b, discharge_b, az_pre_b, az_inv_b, code_b, valid_b, ready_b, overflow_b));
  endtask

  // Every clock edge, and every output change
  always @(clk)
    if (watching) begin
      #0.001;
      check_outputs();
    end

  always @(charge_a, discharge_a, az_pre_a, az_inv_a, code_a, valid_a, ready_a, overflow_a,
           charge_b, discharge_b, az_pre_b, az_inv_b, code_b, valid_b, ready_b, overflow_b)
    if (watching) begin
      #0.001;
      check_outputs();
    end

  // Comparator models at T = 15 ns, SF = 40.1 and the typical intercept
  int generation = 0;

  always @(negedge rst_n) begin
    generation++;
    trip_a = 1'bx;
    trip_b = 1'bx;
  end
  always @(posedge az_pre_a) trip_a = 1'bx;
  always @(posedge az_pre_b) trip_b = 1'bx;
  always @(posedge discharge_a) begin
    trip_a = 1'b0;
    fork
      trip_after(generation, 1'b0);
    join_none
  end
  always @(posedge discharge_b) begin
    trip_b = 1'b0;
    fork
      trip_after(generation, 1'b1);
    join_none
  end

  task automatic trip_after(input int id, input bit channel_b);
    #(TripDelayNs);
    if (id == generation) begin
      if (channel_b) trip_b = 1'b1;
      else trip_a = 1'b1;
    end
  endtask

  // Reset with the given SW level, released between edges
  task automatic reset_with(input logic sw_level, input logic sw_after);
    @(posedge clk);
    #3 rst_n = 1'b0;
    watching = 1'b1;
    sw = sw_level;
    refresh = 1'bx;
    #12 sw = 1'bx;
    #6 sw = sw_level;
    #13 rst_n = 1'b1;
    #200 sw = sw_after;
    refresh = 1'b0;
    wait (ready_a === 1'b1 && ready_b === 1'b1);
    #(PeriodNs * 3);
    check(ready_a === 1'b1 && ready_b === 1'b1 && discharge_a === 1'b0 && discharge_b === 1'b0, $sformatf(
          "READY %b %b DISCHARGE %b %b after the reset, expected 1 1 0 0", ready_a, ready_b, discharge_a,
          discharge_b));
  endtask

  // Channel A's hit on the rising edge of SW, B's 50 ns later on its falling edge
  task automatic conversions();
    @(posedge clk);
    if (sw === 1'b1) begin
      #2 sw = 1'b0;
      #(PeriodNs * 2);
    end
    #5 sw = 1'b1;
    #50 sw = 1'b0;
    #1045;
    check(valid_a === 1'b1 && ready_a === 1'b1 && code_a === 7'(ExpectedCode) &&
          valid_b === 1'b1 && ready_b === 1'b1 && code_b === 7'(ExpectedCode), $sformatf(
          "VALID %b %b READY %b %b codes %0d %0d after hits at T 15 ns, expected 1 1 1 1 %0d %0d",
          valid_a, valid_b, ready_a, ready_b, code_a, code_b, ExpectedCode, ExpectedCode));
  endtask

  initial begin
    rst_n = 1'bx;
    sw = 1'bx;
    trip_a = 1'bx;
    trip_b = 1'bx;
    refresh = 1'bx;
    #20;

    phase = "power-up with SW unknown";
    reset_with(1'bx, 1'b0);
    conversions();

    phase = "reset in both discharges with SW unknown";
    @(posedge clk);
    #5 sw = 1'b1;
    #50 sw = 1'b0;
    #250;
    reset_with(1'bx, 1'b0);
    conversions();

    phase = "reset with SW low";
    reset_with(1'b0, 1'b0);
    conversions();

    phase = "reset with SW high past READY";
    reset_with(1'b1, 1'b1);
    #(PeriodNs * 5) sw = 1'b0;
    conversions();

    $display("logic_summary checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Watchdog
  // A hung bench still reports, with one failure more, so it is never read as a pass.
  initial begin
    #20000;
    $display("FAIL watchdog at %.3f ns: the bench did not finish", $realtime);
    $display("logic_summary checks=%0d failures=%0d", checks + 1, failures + 1);
    $finish;
  end

endmodule
