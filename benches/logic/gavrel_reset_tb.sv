// Reset test of the conversion control: no output may be unknown once reset is asserted

`timescale 1ns / 1ps

// TRIP is unknown whenever the comparator is not discharging. HIT and REFRESH are unknown
// from power-up through each reset, the auto-zero and the warm-ups after it, and known from
// the edge that raises READY. The clock always runs.

module gavrel_reset_tb;

  localparam real PeriodNs = 10.0;
  localparam real TripDelayNs = 40.1 * 15.0 - 6.4;
  localparam int ExpectedCode = int'($floor(TripDelayNs / PeriodNs)) + 1;

  logic clk = 1'b0;
  logic rst_n, hit, trip, refresh;
  logic charge, discharge, az_pre, az_inv, valid, ready, overflow;
  logic [6:0] code;

  gavrel_control dut (.*);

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
    check((^{charge, discharge, az_pre, az_inv, code, valid, ready, overflow}) !== 1'bx,
          $sformatf("CHARGE %b DISCHARGE %b AZ_PRE %b AZ_INV %b code %b VALID %b READY %b OVERFLOW %b, expected no x or z",
                    charge, discharge, az_pre, az_inv, code, valid, ready, overflow));
  endtask

  // Every clock edge, and every output change
  always @(clk)
    if (watching) begin
      #0.001;
      check_outputs();
    end

  always @(charge, discharge, az_pre, az_inv, code, valid, ready, overflow)
    if (watching) begin
      #0.001;
      check_outputs();
    end

  // Comparator model at T = 15 ns, SF = 40.1 and the typical intercept
  int generation = 0;

  always @(negedge rst_n) begin
    generation++;
    trip = 1'bx;
  end
  always @(posedge az_pre) trip = 1'bx;
  always @(posedge discharge) begin
    generation++;
    trip = 1'b0;
    fork
      trip_after(generation);
    join_none
  end

  task automatic trip_after(input int id);
    #(TripDelayNs);
    if (id == generation) trip = 1'b1;
  endtask

  // Reset with the given HIT level, released between edges
  task automatic reset_with(input logic hit_level, input logic hit_after);
    @(posedge clk);
    #3 rst_n = 1'b0;
    watching = 1'b1;
    hit = hit_level;
    refresh = 1'bx;
    #12 hit = 1'bx;
    #6 hit = hit_level;
    #13 rst_n = 1'b1;
    wait (ready === 1'b1);
    hit = hit_after;
    refresh = 1'b0;
    #(PeriodNs * 3);
    check(ready === 1'b1 && discharge === 1'b0, $sformatf(
          "READY %b DISCHARGE %b after the reset, expected 1 0", ready, discharge));
  endtask

  task automatic conversion();
    @(posedge clk);
    #5 hit = 1'b1;
    #50 hit = 1'b0;
    #945;
    check(valid === 1'b1 && ready === 1'b1 && code === 7'(ExpectedCode), $sformatf(
          "VALID %b READY %b code %0d after a hit at T 15 ns, expected 1 1 %0d", valid, ready,
          code, ExpectedCode));
  endtask

  initial begin
    rst_n = 1'bx;
    hit = 1'bx;
    trip = 1'bx;
    refresh = 1'bx;
    #20;

    phase = "power-up with HIT unknown";
    reset_with(1'bx, 1'b0);
    conversion();

    phase = "reset in discharge with HIT unknown";
    @(posedge clk);
    #5 hit = 1'b1;
    #50 hit = 1'b0;
    #250;
    reset_with(1'bx, 1'b0);
    conversion();

    phase = "reset with HIT low";
    reset_with(1'b0, 1'b0);
    conversion();

    phase = "reset with HIT high past READY";
    reset_with(1'b1, 1'b1);
    #(PeriodNs * 5) hit = 1'b0;
    conversion();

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
