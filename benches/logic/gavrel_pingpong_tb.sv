// Self-checking testbench of the two-channel control around the model's transfer

`timescale 1ns / 1ps

// One channel's comparator model and checker
// The model raises TRIP at SF * T + offset after the discharge edge, T being the CHARGE pulse,
// and keeps it unknown from reset and the auto-zero. The checker follows SW: an edge of the
// channel's own polarity while READY is high must be converted whole, with the model's code
// and the control's fixed timing, and one while READY is low must raise no CHARGE. SW must
// rest at the channel's idle level for 10 ns before a hit. A hit that breaks this rule may
// read one clock period short, so for it only a whole conversion, VALID and READY are
// checked.
module gavrel_pingpong_channel_check #(
    parameter bit HitOnFall = 1'b0,
    parameter string Name = "A"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sw,
    input  logic       refresh,
    input  logic       trip_enable,
    input  logic       charge,
    input  logic       discharge,
    input  logic       az_pre,
    input  logic       valid,
    input  logic       ready,
    input  logic       overflow,
    input  logic [6:0] code,
    output logic       trip
);

  localparam real PeriodNs = 10.0;
  localparam int IgnoreEdges = 4;
  localparam int TimeoutCount = 88;
  localparam real AutozeroEndNs = 970.0;
  localparam real TimeoutAutozeroEndNs = 1700.0;
  localparam real ReadyLowLimitNs = 1800.0;
  localparam real IdleRuleNs = 10.0;

  real stretch_factor = 40.10;
  real offset_ns = -6.4;

  initial begin
    void'($value$plusargs("stretch_factor=%f", stretch_factor));
    void'($value$plusargs("offset_ns=%f", offset_ns));
  end

  int checks = 0, failures = 0, conversions = 0, ignored = 0, outside_rule = 0;
  string scenario = "power-up";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s channel %s at %.3f ns: %s", scenario, Name, $realtime, what);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return a - b < 0.0005 && b - a < 0.0005;
  endfunction

  // Rising clock edges at 5 ns + k 10 ns
  function automatic real second_edge_after(input real at);
    return PeriodNs * ($floor((at - 5.0) / PeriodNs) + 2.0) + 5.0;
  endfunction

  function automatic int expected_count(input real interval_ns);
    return int'($floor((stretch_factor * interval_ns + offset_ns) / PeriodNs)) + 1;
  endfunction

  // Comparator model
  int generation = 0;
  real charge_start = -1.0;

  initial trip = 1'bx;

  always @(negedge rst_n) begin
    generation++;
    trip = 1'bx;
  end
  always @(posedge az_pre) trip = 1'bx;
  always @(posedge charge) charge_start = $realtime;

  always @(posedge discharge) begin : model
    real interval;
    interval = charge_start < 0.0 ? 0.0 : $realtime - charge_start;
    charge_start = -1.0;
    trip = 1'b0;
    if (trip_enable)
      fork
        trip_after(generation, stretch_factor * interval + offset_ns);
      join_none
  end

  task automatic trip_after(input int id, input real delay_ns);
    #(delay_ns);
    if (id == generation && discharge === 1'b1) trip = 1'b1;
  endtask

  // Output edges
  real charge_rose_at = -1.0, charge_fell_at = -1.0, discharge_rose_at = -1.0;
  real valid_rose_at = -1.0, ready_rose_at = -1.0, ready_fell_at = -1.0;
  real accepted_at = -1.0, accepted_edge_at = -1.0;

  always @(posedge charge) charge_rose_at = $realtime;
  always @(negedge charge) charge_fell_at = $realtime;
  always @(posedge discharge) discharge_rose_at = $realtime;
  always @(posedge valid) valid_rose_at = $realtime;
  always @(posedge ready) ready_rose_at = $realtime;
  always @(negedge ready) ready_fell_at = $realtime;

  // Hits
  // READY and the refresh decision change only at clock edges, and the stimulus keeps every
  // SW edge clear of them, so READY just before the edge says whether it must be taken.
  logic hit_level;
  real idle_since = -1.0e9;
  bit accepted_in_rule = 1'b1;
  assign hit_level = sw ^ HitOnFall;

  always @(negedge hit_level) idle_since = $realtime;

  always @(posedge hit_level)
    if (rst_n === 1'b1) begin
      if (ready === 1'b1) begin
        accepted_at = $realtime;
        accepted_edge_at = second_edge_after($realtime);
        accepted_in_rule = $realtime - idle_since >= IdleRuleNs;
        conversions++;
        if (!accepted_in_rule) outside_rule++;
        fork
          expect_conversion($realtime, generation, trip_enable, accepted_in_rule);
        join_none
      end else begin
        ignored++;
        fork
          expect_ignored($realtime);
        join_none
      end
    end

  task automatic expect_conversion(input real hit_at, input int id, input bit enabled, input bit in_rule);
    real edge_at, interval, valid_at, ready_at;
    int count;
    bit expect_overflow;
    logic [6:0] expect_code;

    if (!in_rule) begin
      expect_whole(hit_at, id);
      return;
    end

    edge_at = second_edge_after(hit_at);
    interval = edge_at - hit_at;
    count = expected_count(interval);
    expect_overflow = !enabled || count < IgnoreEdges || count > TimeoutCount;
    expect_code = expect_overflow ? 7'd127 : 7'(count);
    valid_at = edge_at + PeriodNs * ((expect_overflow ? TimeoutCount : count) + 1);
    ready_at = edge_at + (expect_overflow ? TimeoutAutozeroEndNs : AutozeroEndNs);

    #(edge_at - $realtime + 1.0);
    if (id != generation) return;
    check(near(charge_rose_at, hit_at) && near(charge_fell_at, edge_at), $sformatf(
          "CHARGE from %.3f to %.3f ns, expected from the hit at %.3f ns to %.3f ns",
          charge_rose_at, charge_fell_at, hit_at, edge_at));
    check(near(discharge_rose_at, edge_at) && near(ready_fell_at, edge_at), $sformatf(
          "DISCHARGE rose at %.3f ns and READY fell at %.3f ns, expected both at %.3f ns",
          discharge_rose_at, ready_fell_at, edge_at));

    #(valid_at - $realtime + 1.0);
    if (id != generation) return;
    check(near(valid_rose_at, valid_at) && code === expect_code && overflow === expect_overflow,
          $sformatf("VALID rose at %.3f ns with code %0d and OVERFLOW %b, expected %.3f ns, %0d and %b (T %.3f ns)",
                    valid_rose_at, code, overflow, valid_at, expect_code, expect_overflow, interval));

    #(ready_at - $realtime + 1.0);
    if (id != generation) return;
    check(near(ready_rose_at, ready_at) && ready === 1'b1, $sformatf(
          "READY rose at %.3f ns, expected at %.3f ns", ready_rose_at, ready_at));
  endtask

  // A hit that breaks the idle rule: CHARGE from the hit, then VALID and READY in time
  task automatic expect_whole(input real hit_at, input int id);
    real edge_at;
    edge_at = second_edge_after(hit_at);
    #(edge_at - $realtime + 1.0);
    if (id != generation) return;
    check(near(charge_rose_at, hit_at) && charge === 1'b0 && discharge_rose_at > hit_at, $sformatf(
          "CHARGE from %.3f to %.3f ns and DISCHARGE from %.3f ns after a hit at %.3f ns that breaks the idle rule",
          charge_rose_at, charge_fell_at, discharge_rose_at, hit_at));
    #(TimeoutAutozeroEndNs);
    if (id != generation) return;
    check(valid_rose_at > hit_at && ready_rose_at > hit_at && ready === 1'b1, $sformatf(
          "VALID rose at %.3f ns and READY at %.3f ns after a hit at %.3f ns that breaks the idle rule",
          valid_rose_at, ready_rose_at, hit_at));
  endtask

  task automatic expect_ignored(input real hit_at);
    #0.001;
    check(!near(charge_rose_at, hit_at), $sformatf(
          "the hit at %.3f ns with READY low raised CHARGE", hit_at));
  endtask

  // CHARGE that no hit explains must be a warm-up, which starts at a falling clock edge
  // with READY low.
  always @(posedge charge) begin
    #0.001;
    if (!near(charge_rose_at, accepted_at))
      check(ready === 1'b0 && clk === 1'b0 && near($realtime - 0.001,
                                                  PeriodNs * $floor(($realtime - 0.001) / PeriodNs + 0.5)),
            $sformatf("CHARGE rose at %.3f ns with no hit, READY %b", charge_rose_at, ready));
  end

  // READY falls only at the discharge edge of a taken hit, at the edge after a refresh, or
  // in reset.
  logic refresh_sampled = 1'b0;
  always @(posedge clk) refresh_sampled <= refresh;

  always @(negedge ready) begin
    #0.001;
    if (rst_n === 1'b1)
      check(near(ready_fell_at, accepted_edge_at) || refresh_sampled === 1'b1 ||
            (!accepted_in_rule && near(ready_fell_at, accepted_edge_at - PeriodNs)), $sformatf(
            "READY fell at %.3f ns with no hit and no refresh", ready_fell_at));
  end

  // READY may stay low outside reset only for a time-out and its long auto-zero, after a
  // refresh's warm-up at most.
  real ready_low_since = -1.0;
  bit ready_reported = 1'b0;

  always @(negedge ready) begin
    ready_low_since = rst_n === 1'b1 ? $realtime : -1.0;
    ready_reported = 1'b0;
  end
  always @(negedge rst_n) ready_low_since = -1.0;
  always @(posedge ready) ready_low_since = -1.0;
  always @(posedge clk)
    if (ready_low_since >= 0.0 && !ready_reported && $realtime - ready_low_since > ReadyLowLimitNs) begin
      ready_reported = 1'b1;
      check(1'b0, $sformatf("READY low since %.3f ns outside reset, expected at most 1800 ns",
                            ready_low_since));
    end

endmodule


module gavrel_pingpong_tb #(
    parameter int Seed = 1,
    parameter int DutyCycles = 2
);

  localparam real PeriodNs = 10.0;
  localparam real SwitchingNs = 1000.0;
  localparam real EdgeGuardNs = 0.05;

  logic clk = 1'b0;
  logic rst_n, sw, refresh;
  logic trip_a, trip_b;
  logic trip_enable_a = 1'b1, trip_enable_b = 1'b1;
  logic charge_a, discharge_a, az_pre_a, az_inv_a, valid_a, ready_a, overflow_a;
  logic charge_b, discharge_b, az_pre_b, az_inv_b, valid_b, ready_b, overflow_b;
  logic [6:0] code_a, code_b;

  gavrel_pingpong dut (.*);

  always #(PeriodNs / 2) clk = !clk;

  gavrel_pingpong_channel_check #(
      .HitOnFall(1'b0),
      .Name("A")
  ) check_a (
      .clk(clk),
      .rst_n(rst_n),
      .sw(sw),
      .refresh(refresh),
      .trip_enable(trip_enable_a),
      .charge(charge_a),
      .discharge(discharge_a),
      .az_pre(az_pre_a),
      .valid(valid_a),
      .ready(ready_a),
      .overflow(overflow_a),
      .code(code_a),
      .trip(trip_a)
  );

  gavrel_pingpong_channel_check #(
      .HitOnFall(1'b1),
      .Name("B")
  ) check_b (
      .clk(clk),
      .rst_n(rst_n),
      .sw(sw),
      .refresh(refresh),
      .trip_enable(trip_enable_b),
      .charge(charge_b),
      .discharge(discharge_b),
      .az_pre(az_pre_b),
      .valid(valid_b),
      .ready(ready_b),
      .overflow(overflow_b),
      .code(code_b),
      .trip(trip_b)
  );

  int checks = 0, failures = 0;
  int seed = Seed;
  string scenario = "power-up";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %.3f ns: %s", scenario, $realtime, what);
    end
  endtask

  task automatic start_scenario(input string name);
    scenario = name;
    check_a.scenario = name;
    check_b.scenario = name;
  endtask

  // SW edges
  // An edge is kept 50 ps clear of every clock edge, and its model trip 50 ps clear of the
  // edges that sample TRIP, so that no expected code is a race.
  function automatic bit clear(input real at);
    real phase, edge_at, trip_ns;
    phase = at - 5.0 - PeriodNs * $floor((at - 5.0) / PeriodNs);
    if (phase < EdgeGuardNs || phase > PeriodNs - EdgeGuardNs) return 1'b0;
    edge_at = check_a.second_edge_after(at);
    trip_ns = check_a.stretch_factor * (edge_at - at) + check_a.offset_ns;
    phase = trip_ns - PeriodNs * $floor(trip_ns / PeriodNs);
    return phase >= EdgeGuardNs && phase <= PeriodNs - EdgeGuardNs;
  endfunction

  // The first clear time at or after at plus a random part of a clock period
  function automatic real pick(input real at);
    real candidate;
    repeat (100) begin
      candidate = at + $urandom_range(9999, 0) / 1000.0;
      if (clear(candidate)) return candidate;
    end
    return at;
  endfunction

  // A rising time at or after at whose edge and whose falling edge width later are both clear
  function automatic real pick_pulse(input real at, input real width);
    real candidate;
    repeat (100) begin
      candidate = pick(at);
      if (clear(candidate + width)) return candidate;
    end
    return at;
  endfunction

  task automatic set_sw_at(input real at, input logic level);
    if (at > $realtime) #(at - $realtime);
    sw = level;
  endtask

  // SW high for the duty cycle of the period, kept 10 ns or more high and low
  function automatic real high_time(input real duty);
    real high;
    high = duty * SwitchingNs;
    if (high < 10.0) high = 10.0;
    if (high > SwitchingNs - 20.0) high = SwitchingNs - 20.0;
    return high;
  endfunction

  // Cycles at one duty cycle, 1 us apart, each edge at the same phase of the clock
  task automatic cycles(input real at, input real duty, input int count);
    real rise, fall;
    rise = pick(at);
    fall = pick(rise + high_time(duty));
    for (int index = 0; index < count; index++) begin
      set_sw_at(rise + index * SwitchingNs, 1'b1);
      set_sw_at(fall + index * SwitchingNs, 1'b0);
    end
  endtask

  function automatic real next_slot();
    return PeriodNs * $ceil($realtime / PeriodNs) + 20.0;
  endfunction

  task automatic pulse_refresh();
    @(posedge clk);
    #3 refresh = 1'b1;
    #10 refresh = 1'b0;
  endtask

  // Reset released between edges; both channels then warm up and raise READY together.
  task automatic reset_both();
    real released_at;
    @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    check({charge_a, discharge_a, az_pre_a, az_inv_a, valid_a, ready_a, overflow_a, code_a,
           charge_b, discharge_b, az_pre_b, az_inv_b, valid_b, ready_b, overflow_b, code_b} ===
          {7'b0011000, 7'd0, 7'b0011000, 7'd0}, $sformatf(
          "outputs %b %b %b %b %b %b %b %0d and %b %b %b %b %b %b %b %0d in reset, expected 0 0 1 1 0 0 0 0 on each channel",
          charge_a, discharge_a, az_pre_a, az_inv_a, valid_a, ready_a, overflow_a, code_a,
          charge_b, discharge_b, az_pre_b, az_inv_b, valid_b, ready_b, overflow_b, code_b));
    #24 rst_n = 1'b1;
    released_at = $realtime;
    wait (ready_a === 1'b1 || ready_b === 1'b1);
    #0.001;
    check(ready_a === 1'b1 && ready_b === 1'b1 && $realtime - released_at < 1200.0, $sformatf(
          "READY %b and %b %.3f ns after the reset, expected both to rise together within 1200 ns",
          ready_a, ready_b, $realtime - released_at));
  endtask

  real start, rise, duties[15] = '{0.01, 0.02, 0.05, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80,
                                   0.90, 0.95, 0.98, 0.99};
  int before_a, before_b;

  initial begin
    int unused;
    void'($value$plusargs("seed=%d", seed));
    unused = $urandom(seed);
    rst_n = 1'bx;
    sw = 1'b0;
    refresh = 1'b0;
    #20;

    start_scenario("reset");
    reset_both();

    // Both edges of every cycle at 1 MHz, the duty cycle rising from 1 to 99 %. The next duty
    // cycle starts 10 ns late, so each hit still comes at least 1 us after the one before on
    // its channel, and each is converted while the other channel converts too.
    start_scenario("duty");
    before_a = check_a.conversions;
    before_b = check_b.conversions;
    start = next_slot();
    foreach (duties[index]) begin
      cycles(start, duties[index], DutyCycles);
      start += DutyCycles * SwitchingNs + PeriodNs;
    end
    #(2 * SwitchingNs);
    check(check_a.conversions - before_a == DutyCycles * 15 && check_b.conversions - before_b == DutyCycles * 15,
          $sformatf("%0d and %0d conversions in the duty sweep, expected %0d on each channel",
                    check_a.conversions - before_a, check_b.conversions - before_b, DutyCycles * 15));

    // From 99 % straight to 1 %: channel B's next falling edge comes before its READY and is
    // ignored, and the one after is converted.
    start_scenario("duty_drop");
    before_b = check_b.ignored;
    start = next_slot();
    cycles(start, 0.99, 1);
    cycles(start + SwitchingNs, 0.01, 1);
    cycles(start + 2 * SwitchingNs, 0.50, 1);
    #(2 * SwitchingNs);
    check(check_b.ignored - before_b == 1, $sformatf("channel B ignored %0d hits after the drop, expected 1",
                                                       check_b.ignored - before_b));

    // SW pulses of 1 to 7 ns, high and then low, with both channels armed. The first edge
    // of each pulse keeps the idle rule and is converted right; the second breaks it and
    // must still give a whole conversion.
    start_scenario("short_pulse");
    for (int width = 1; width <= 7; width += 2) begin
      rise = pick_pulse(next_slot(), width);
      set_sw_at(rise, 1'b1);
      set_sw_at(rise + width, 1'b0);
      #(1.2 * SwitchingNs);
      set_sw_at(pick(next_slot()), 1'b1);
      #(1.2 * SwitchingNs);
      rise = pick_pulse(next_slot(), width);
      set_sw_at(rise, 1'b0);
      set_sw_at(rise + width, 1'b1);
      #(1.2 * SwitchingNs);
      set_sw_at(pick(next_slot()), 1'b0);
      #(1.2 * SwitchingNs);
    end

    // A time-out on one channel while the other converts. The next hit of the channel that
    // timed out comes 1 us later, with READY still low, and is ignored.
    start_scenario("timeout");
    trip_enable_a = 1'b0;
    start = next_slot();
    cycles(start, 0.30, 1);
    #100 trip_enable_a = 1'b1;
    cycles(start + SwitchingNs, 0.30, 2);
    #(2 * SwitchingNs);
    trip_enable_b = 1'b0;
    start = next_slot();
    cycles(start, 0.60, 1);
    #100 trip_enable_b = 1'b1;
    cycles(start + SwitchingNs, 0.60, 1);
    cycles(start + 3 * SwitchingNs, 0.60, 1);
    #(2 * SwitchingNs);

    // A refresh while channel A converts is ignored by A and taken by B, which is armed; B's
    // hit after its warm-up is converted. Then the other way round.
    start_scenario("refresh");
    set_sw_at(pick(next_slot()), 1'b1);
    #300 pulse_refresh();
    #1 check(ready_a === 1'b0 && ready_b === 1'b0 && discharge_a === 1'b1, $sformatf(
             "READY %b %b and DISCHARGE_A %b after a refresh during A's conversion, expected 0 0 1",
             ready_a, ready_b, discharge_a));
    wait (ready_b === 1'b1);
    set_sw_at(pick(next_slot()), 1'b0);
    #300 pulse_refresh();
    #1 check(ready_a === 1'b0 && ready_b === 1'b0 && discharge_b === 1'b1, $sformatf(
             "READY %b %b and DISCHARGE_B %b after a refresh during B's conversion, expected 0 0 1",
             ready_a, ready_b, discharge_b));
    wait (ready_a === 1'b1);
    cycles(next_slot(), 0.50, 1);
    #(2 * SwitchingNs);

    // Reset while A converts, then while B converts
    start_scenario("reset_midway");
    set_sw_at(pick(next_slot()), 1'b1);
    #200 reset_both();
    set_sw_at(pick(next_slot()), 1'b0);
    #(1.2 * SwitchingNs);
    cycles(next_slot(), 0.40, 1);
    #300 reset_both();
    cycles(next_slot(), 0.70, 1);
    #(2 * SwitchingNs);

    checks += check_a.checks + check_b.checks;
    failures += check_a.failures + check_b.failures;
    check(check_a.outside_rule == 4 && check_b.outside_rule == 4, $sformatf(
          "%0d and %0d hits broke the idle rule, expected 4 on each channel, the second edges of the short pulses",
          check_a.outside_rule, check_b.outside_rule));
    $display("channel A: %0d conversions, %0d of them breaking the idle rule, %0d hits ignored",
             check_a.conversions, check_a.outside_rule, check_a.ignored);
    $display("channel B: %0d conversions, %0d of them breaking the idle rule, %0d hits ignored",
             check_b.conversions, check_b.outside_rule, check_b.ignored);
    $display("logic_summary checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Watchdog
  // A hung bench still reports, with one failure more, so it is never read as a pass.
  initial begin
    #((DutyCycles * 15 + 60) * SwitchingNs);
    $display("FAIL watchdog at %.3f ns: the bench did not finish", $realtime);
    $display("logic_summary checks=%0d failures=%0d", checks + check_a.checks + check_b.checks + 1,
             failures + check_a.failures + check_b.failures + 1);
    $finish;
  end

endmodule
