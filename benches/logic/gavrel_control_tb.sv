// Self-checking testbench of the conversion control around the model's transfer

`timescale 1ns / 1ps

// Stretch factor and offset of the stretch bench at tt_27C_1v80 on the extracted core
// (slope 40.101 ns/ns, intercept -6.41 ns from the discharge edge)
module gavrel_control_tb #(
    parameter real StretchFactor = 40.10,
    parameter real OffsetNs = -6.4,
    parameter int Seed = 1,
    parameter int SweepHits = 200
);

  localparam real PeriodNs = 10.0;
  localparam int IgnoreEdges = 4;
  localparam int TimeoutCount = 88;
  localparam int AutozeroCycles = 8;
  localparam real EdgeGuardNs = 0.05;
  localparam real ValidLimitNs = 900.0;
  localparam real ReadyLimitNs = 1000.0;

  typedef enum int {
    Sweep,
    CodeRange,
    HeldHit,
    IgnoredHits,
    TripArmed,
    NoTrip,
    Refresh,
    ResetMidway,
    ReadyEdge,
    CaseCount
  } case_t;

  logic clk = 1'b0;
  logic rst_n, hit, trip, refresh;
  logic charge, discharge, az_pre, az_inv, valid, ready, overflow;
  logic [6:0] code;

  gavrel_control dut (.*);

  always #(PeriodNs / 2) clk = !clk;

  real stretch_factor = StretchFactor;
  real offset_ns = OffsetNs;
  int seed = Seed;

  // Checks and their tally
  int checks = 0, failures = 0;
  int case_checks[CaseCount], case_failures[CaseCount];
  case_t current;
  real hit_at;
  real worst_valid_ns = 0.0, worst_ready_ns = 0.0;

  function automatic string case_name(case_t which);
    case (which)
      Sweep: return "sweep";
      CodeRange: return "code_range";
      HeldHit: return "held_hit";
      IgnoredHits: return "ignored_hits";
      TripArmed: return "trip_armed";
      NoTrip: return "no_trip";
      Refresh: return "refresh";
      ResetMidway: return "reset_midway";
      ReadyEdge: return "ready_edge";
      default: return "unknown";
    endcase
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks[current]++;
    if (!ok) begin
      failures++;
      case_failures[current]++;
      $display("FAIL %s, hit at %.3f ns, checked at %.3f ns: %s", case_name(current), hit_at,
               $realtime, what);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return a - b < 0.0005 && b - a < 0.0005;
  endfunction

  // Ramp and comparator model
  // TRIP is unknown from reset, through the auto-zero and while armed, low from the discharge
  // edge and high from SF * T + offset after it, where T is the measured CHARGE pulse.
  logic armed_trip = 1'bx;
  bit trip_enabled = 1'b1;
  bit stale_pulse = 1'b0;
  bit stale_level = 1'b0;
  int generation = 0;
  real charge_start = -1.0;

  initial trip = 1'bx;

  always @(posedge charge) charge_start = $realtime;
  always @(negedge rst_n) begin
    generation++;
    trip = 1'bx;
  end
  always @(posedge az_pre) trip = 1'bx;
  always @(posedge ready) trip = armed_trip;

  always @(posedge discharge) begin : model
    real interval;
    interval = charge_start < 0.0 ? 0.0 : $realtime - charge_start;
    charge_start = -1.0;
    generation++;
    trip = 1'b0;
    if (trip_enabled)
      fork
        trip_after(generation, stretch_factor * interval + offset_ns);
      join_none
    if (stale_pulse)
      fork
        stale_trip(generation, 22.0, 16.0);
      join_none
    if (stale_level)
      fork
        stale_trip(generation, 0.0, 45.0);
      join_none
  end

  task automatic trip_after(input int id, input real delay_ns);
    #(delay_ns);
    if (id == generation) trip = 1'b1;
  endtask

  // A stale trip after the discharge edge, either a pulse inside the ignored edges or a
  // level held over the fourth edge, which only a rising edge may end the count on.
  task automatic stale_trip(input int id, input real delay_ns, input real width_ns);
    #(delay_ns);
    if (id == generation) trip = 1'b1;
    #(width_ns);
    if (id == generation) trip = 1'b0;
  endtask

  // Output edges of one slot
  int charge_rises, charge_falls, discharge_rises, valid_rises, ready_rises, ready_falls;
  int az_pre_rises;
  real charge_rose_at, charge_fell_at, discharge_rose_at, valid_rose_at, ready_rose_at;
  real ready_fell_at;

  always @(posedge charge) begin
    charge_rises++;
    charge_rose_at = $realtime;
  end
  always @(negedge charge) begin
    charge_falls++;
    charge_fell_at = $realtime;
  end
  always @(posedge discharge) begin
    discharge_rises++;
    discharge_rose_at = $realtime;
  end
  always @(posedge valid) begin
    valid_rises++;
    valid_rose_at = $realtime;
  end
  always @(posedge ready) begin
    ready_rises++;
    ready_rose_at = $realtime;
  end
  always @(negedge ready) begin
    ready_falls++;
    ready_fell_at = $realtime;
  end
  always @(posedge az_pre) az_pre_rises++;

  task automatic clear_record();
    charge_rises = 0;
    charge_falls = 0;
    discharge_rises = 0;
    valid_rises = 0;
    ready_rises = 0;
    ready_falls = 0;
    az_pre_rises = 0;
    charge_rose_at = -1.0;
    charge_fell_at = -1.0;
    discharge_rose_at = -1.0;
    valid_rose_at = -1.0;
    ready_rose_at = -1.0;
    ready_fell_at = -1.0;
  endtask

  // Extra stimulus of a conversion
  real hold_past_ready = 0.0;
  bit valid_limit = 1'b1;
  bit hit_in_charge, hit_in_discharge, hit_in_autozero, hit_over_ready;
  bit refresh_in_charge, refresh_in_discharge, refresh_in_autozero;

  task automatic pulse_hit(input real delay_ns, input real width_ns);
    if (delay_ns > 0.0) #(delay_ns) hit = 1'b1;
    else hit <= 1'b1;
    #(width_ns) hit = 1'b0;
  endtask

  task automatic pulse_refresh(input real delay_ns, input real width_ns);
    #(delay_ns) refresh = 1'b1;
    #(width_ns) refresh = 1'b0;
  endtask

  // Expected conversion
  // The discharge starts at edge D0, where count is cleared, and at D(k) the count before
  // the edge is k - 1. TRIP rising at t_trip after D0 is first sampled at D(j) with
  // j = floor(t_trip / 10 ns) + 1, and the synchroniser sees its rising edge at D(j + 1),
  // where the count is j, so code = j, VALID rises at D(j + 1) and READY eight edges later.
  // With no stop the count reaches 88 at D(89), which gives OVERFLOW and code 127. A trip
  // seen before count 4 is taken as stale, so it also ends in OVERFLOW.
  function automatic int expected_code(input real interval_ns);
    return int'($floor((stretch_factor * interval_ns + offset_ns) / PeriodNs)) + 1;
  endfunction

  // Trips closer than 50 ps to an edge are avoided, so the expected code is never a race.
  function automatic bit clear_of_edges(input int interval_ps);
    real trip_ns, phase;
    trip_ns = stretch_factor * interval_ps / 1000.0 + offset_ns;
    phase = trip_ns - PeriodNs * $floor(trip_ns / PeriodNs);
    return phase >= EdgeGuardNs && phase <= PeriodNs - EdgeGuardNs;
  endfunction

  task automatic random_interval(output int interval_ps);
    repeat (100) begin
      interval_ps = $urandom_range(19999, 10001);
      if (clear_of_edges(interval_ps)) return;
    end
    check(1'b0, "no interval clear of the clock edges in 100 draws");
  endtask

  // One conversion
  // The slot starts at edge E0 and the hit follows at 20 ns - T, so the discharge edge is
  // E0 + 20 ns. At T = 20 ns the hit is driven in the same time step as E0, after the edge
  // has sampled it, as a hit just after the edge.
  task automatic convert(input int interval_ps, input real hold_ns = 50.0);
    real interval, slot_at, discharge_at, trip_ns, valid_at, ready_at, hold;
    int code_count;
    bit expect_overflow;
    logic [6:0] expect_code;

    @(posedge clk);
    slot_at = $realtime;
    clear_record();
    if (ready === 1'b1) trip = armed_trip;

    interval = interval_ps / 1000.0;
    hit_at = slot_at + 2 * PeriodNs - interval;
    discharge_at = slot_at + 2 * PeriodNs;
    trip_ns = stretch_factor * interval + offset_ns;
    code_count = expected_code(interval);
    expect_overflow = !trip_enabled || code_count < IgnoreEdges || code_count > TimeoutCount;
    expect_code = expect_overflow ? 7'd127 : 7'(code_count);
    valid_at = discharge_at + PeriodNs * ((expect_overflow ? TimeoutCount : code_count) + 1);
    ready_at = valid_at + PeriodNs * AutozeroCycles;
    hold = hold_past_ready > 0.0 ? ready_at - hit_at + hold_past_ready : hold_ns;

    if (trip_enabled)
      check(clear_of_edges(interval_ps), $sformatf(
            "trip at %.3f ns after the discharge edge, expected at least 50 ps from an edge",
            trip_ns));

    fork
      pulse_hit(hit_at - $realtime, hold);
      if (hit_in_charge) pulse_hit(hit_at - $realtime + interval / 2, 1.0);
      if (hit_in_discharge) begin
        pulse_hit(discharge_at - $realtime + 37.0, 2.0);
        pulse_hit(discharge_at - $realtime + 200.0, 20.0);
      end
      if (hit_in_autozero) pulse_hit(valid_at - $realtime + 30.0, 20.0);
      if (hit_over_ready)
        pulse_hit(valid_at - $realtime + 30.0, ready_at - valid_at + 30.0);
      if (refresh_in_charge) pulse_refresh(discharge_at - $realtime - 13.0, 6.0);
      if (refresh_in_discharge) pulse_refresh(discharge_at - $realtime + 100.0, 10.0);
      if (refresh_in_autozero) pulse_refresh(valid_at - $realtime + 22.0, 10.0);
      #(hit_at - $realtime + ReadyLimitNs);
    join

    check(charge_rises == 1 && near(charge_rose_at, hit_at), $sformatf(
          "CHARGE rose %0d times, last at %.3f ns, expected once at the hit", charge_rises,
          charge_rose_at));
    check(charge_falls == 1 && near(charge_fell_at, discharge_at), $sformatf(
          "CHARGE fell %0d times, last at %.3f ns, expected once at %.3f ns", charge_falls,
          charge_fell_at, discharge_at));
    check(discharge_rises == 1 && near(discharge_rose_at, discharge_at), $sformatf(
          "DISCHARGE rose %0d times, last at %.3f ns, expected once at %.3f ns", discharge_rises,
          discharge_rose_at, discharge_at));
    check(valid_rises == 1 && (expect_overflow || valid_rose_at > discharge_at + trip_ns) &&
          valid_rose_at - valid_at <= PeriodNs + 0.0005 &&
          valid_at - valid_rose_at <= PeriodNs + 0.0005, $sformatf(
          "VALID rose %0d times, last at %.3f ns, expected once after the trip near %.3f ns",
          valid_rises, valid_rose_at, valid_at));
    check(code === expect_code, $sformatf("code %0d, expected %0d (T %.3f ns)", code,
                                          expect_code, interval));
    check(overflow === expect_overflow, $sformatf("OVERFLOW %b, expected %b", overflow,
                                                  expect_overflow));
    check(ready_falls == 1 && ready_rises == 1 && valid_rises == 1 &&
          near(ready_rose_at, valid_rose_at + PeriodNs * AutozeroCycles), $sformatf(
          "READY fell %0d and rose %0d times, last rise at %.3f ns, expected once each, 80 ns after VALID",
          ready_falls, ready_rises, ready_rose_at));
    check(ready_rises == 1 && ready_rose_at - hit_at < ReadyLimitNs, $sformatf(
          "hit to READY %.3f ns, expected under 1000 ns", ready_rose_at - hit_at));
    if (!expect_overflow && valid_limit) begin
      check(valid_rises == 1 && valid_rose_at - hit_at < ValidLimitNs, $sformatf(
            "hit to VALID %.3f ns, expected under 900 ns", valid_rose_at - hit_at));
      if (valid_rose_at - hit_at > worst_valid_ns) worst_valid_ns = valid_rose_at - hit_at;
      if (ready_rose_at - hit_at > worst_ready_ns) worst_ready_ns = ready_rose_at - hit_at;
    end
    check({charge, discharge, az_pre, az_inv, valid, ready} === 6'b000011, $sformatf(
          "CHARGE, DISCHARGE, AZ_PRE, AZ_INV, VALID, READY %b%b%b%b%b%b, expected 000011",
          charge, discharge, az_pre, az_inv, valid, ready));
  endtask

  // Refresh while armed
  task automatic refresh_armed();
    real edge_at;

    @(posedge clk);
    hit_at = $realtime;
    clear_record();
    check(ready === 1'b1, "READY low before the refresh, expected high");
    edge_at = $realtime + PeriodNs;
    pulse_refresh(3.0, 10.0);
    #(PeriodNs * (AutozeroCycles + 4));

    check(ready_falls == 1 && near(ready_fell_at, edge_at) && az_pre_rises == 1, $sformatf(
          "READY fell %0d times at %.3f ns, AZ_PRE rose %0d times, expected once each at %.3f ns",
          ready_falls, ready_fell_at, az_pre_rises, edge_at));
    check(ready_rises == 1 && near(ready_rose_at, edge_at + PeriodNs * AutozeroCycles),
          $sformatf("READY rose %0d times, last at %.3f ns, expected once at %.3f ns",
                    ready_rises, ready_rose_at, edge_at + PeriodNs * AutozeroCycles));
    check(charge_rises == 0 && discharge_rises == 0 && valid_rises == 0, $sformatf(
          "CHARGE, DISCHARGE, VALID rose %0d, %0d, %0d times, expected never", charge_rises,
          discharge_rises, valid_rises));
  endtask

  // Reset during a conversion
  // The reset starts 2 ns after an edge and lasts 25 ns, so it is released between edges.
  task automatic reset_midway(input real reset_after_ns);
    real slot_at;
    int valid_before;

    @(posedge clk);
    slot_at = $realtime;
    hit_at = slot_at + 5.0;
    clear_record();
    fork
      pulse_hit(5.0, 50.0);
      begin
        #(reset_after_ns + 2.0) rst_n = 1'b0;
        #1;
        check({charge, discharge, az_pre, az_inv, code, valid, ready, overflow} === 15'b0011_0000000_000,
              $sformatf("outputs %b %b %b %b %0d %b %b %b in reset, expected 0 0 1 1 0 0 0 0",
                        charge, discharge, az_pre, az_inv, code, valid, ready, overflow));
        #24 rst_n = 1'b1;
        valid_before = valid_rises;
        #(PeriodNs * (AutozeroCycles + 1));
        check(ready === 1'b1 && az_pre === 1'b0 && az_inv === 1'b0, $sformatf(
              "READY, AZ_PRE, AZ_INV %b%b%b 90 ns after reset, expected 100", ready, az_pre,
              az_inv));
      end
      #(5.0 + ReadyLimitNs);
    join

    check(valid_rises == valid_before && valid === 1'b0 && code === '0 && overflow === 1'b0, $sformatf(
          "VALID rose %0d times, VALID %b, code %0d, OVERFLOW %b after the reset, expected no conversion",
          valid_rises, valid, code, overflow));
    check(discharge_rises <= 1 && ready_rises == 1 && ready === 1'b1, $sformatf(
          "DISCHARGE rose %0d and READY %0d times, READY %b, expected one READY and no second discharge",
          discharge_rises, ready_rises, ready));
  endtask

  // Hit in the time step of the edge that raises READY
  // Whichever way the race goes, the hit must be converted whole or ignored whole.
  task automatic hit_at_ready_edge();
    @(posedge clk);
    hit_at = $realtime + 5.0;
    pulse_hit(5.0, 5.0);
    @(posedge valid);
    repeat (AutozeroCycles) @(posedge clk);
    clear_record();
    hit_at = $realtime;
    hit <= 1'b1;
    #50.0 hit = 1'b0;
    #(ReadyLimitNs);
    check(charge_rises == discharge_rises, $sformatf(
          "%0d CHARGE and %0d DISCHARGE pulses after a hit at the READY edge, expected equal",
          charge_rises, discharge_rises));
    check(overflow === 1'b0, "OVERFLOW after a hit at the READY edge, expected none");
    check(ready === 1'b1, "READY low 1 us after a hit at the READY edge, expected high");
  endtask

  task automatic start_case(input case_t which);
    current = which;
    hit_at = $realtime;
  endtask

  int unused, interval_ps;
  real range_trips[5] = '{25.3, 35.3, 45.3, 875.3, 885.3};
  real saved_factor, saved_offset;

  initial begin
    void'($value$plusargs("stretch_factor=%f", stretch_factor));
    void'($value$plusargs("offset_ns=%f", offset_ns));
    void'($value$plusargs("seed=%d", seed));
    unused = $urandom(seed);
    current = Sweep;
    for (int index = 0; index < CaseCount; index++) begin
      case_checks[index] = 0;
      case_failures[index] = 0;
    end

    // Reset and the first auto-zero
    rst_n = 1'bx;
    hit = 1'b0;
    refresh = 1'b0;
    #2 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    #(PeriodNs * (AutozeroCycles + 1));

    // Both ends, the edges of the range, then random intervals
    start_case(Sweep);
    convert(10050);
    convert(19950);
    convert(10001);
    convert(20000);
    repeat (SweepHits) begin
      random_interval(interval_ps);
      convert(interval_ps);
    end

    // Ends of the code range, with the trip at a fixed time after the discharge edge
    start_case(CodeRange);
    saved_factor = stretch_factor;
    saved_offset = offset_ns;
    stretch_factor = 0.0;
    valid_limit = 1'b0;
    foreach (range_trips[index]) begin
      offset_ns = range_trips[index];
      convert(10050);
    end
    valid_limit = 1'b1;
    stretch_factor = saved_factor;
    offset_ns = saved_offset;

    // The convert bench's 600 ns hit, hits held 40 ns past READY, and one from the auto-zero
    start_case(HeldHit);
    convert(10050, 600.0);
    convert(15000);
    hold_past_ready = 40.0;
    convert(10050);
    convert(19950);
    hold_past_ready = 0.0;
    convert(15000);
    hit_over_ready = 1'b1;
    convert(12500);
    hit_over_ready = 1'b0;
    convert(15000);

    // Hits during the charge, the discharge and the auto-zero
    start_case(IgnoredHits);
    hit_in_charge = 1'b1;
    convert(19950, 3.0);
    hit_in_charge = 1'b0;
    hit_in_discharge = 1'b1;
    convert(12350);
    hit_in_discharge = 1'b0;
    hit_in_autozero = 1'b1;
    convert(17500);
    convert(10050);
    hit_in_autozero = 1'b0;
    convert(15000);

    // TRIP high while armed, then the two stale trips
    start_case(TripArmed);
    armed_trip = 1'b1;
    convert(10050);
    convert(19950);
    convert(15000);
    armed_trip = 1'b0;
    stale_pulse = 1'b1;
    convert(10050);
    convert(15000);
    stale_pulse = 1'b0;
    armed_trip = 1'b1;
    stale_level = 1'b1;
    convert(10050);
    convert(19950);
    stale_level = 1'b0;
    armed_trip = 1'bx;
    convert(15000);

    start_case(NoTrip);
    trip_enabled = 1'b0;
    convert(19950);
    convert(10050);
    trip_enabled = 1'b1;
    convert(15000);

    // Refresh while armed, during the charge, during the discharge and during the auto-zero
    start_case(Refresh);
    refresh_armed();
    convert(15000);
    refresh_in_charge = 1'b1;
    convert(19950);
    refresh_in_charge = 1'b0;
    refresh_in_discharge = 1'b1;
    refresh_in_autozero = 1'b1;
    convert(12500);
    refresh_in_discharge = 1'b0;
    refresh_in_autozero = 1'b0;
    convert(15000);

    // Reset during the charge, the discharge and the auto-zero
    start_case(ResetMidway);
    reset_midway(10.0);
    convert(15000);
    reset_midway(300.0);
    convert(15000);
    reset_midway(20.0 + PeriodNs * (expected_code(15.0) + 1) + 30.0);
    convert(15000);

    start_case(ReadyEdge);
    hit_at_ready_edge();
    convert(15000);

    for (int index = 0; index < CaseCount; index++)
      $display("case %s: %0d checks, %0d failures", case_name(case_t'(index)),
               case_checks[index], case_failures[index]);
    $display("longest hit to VALID %.3f ns and hit to READY %.3f ns of a conversion in range",
             worst_valid_ns, worst_ready_ns);
    $display("logic_summary checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Watchdog
  // A hung bench still reports, with one failure more, so it is never read as a pass.
  initial begin
    #((SweepHits + 100) * 1100.0);
    $display("FAIL watchdog at %.3f ns: the bench did not finish", $realtime);
    $display("logic_summary checks=%0d failures=%0d", checks + 1, failures + 1);
    $finish;
  end

endmodule
