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
  localparam int AutozeroEnd = 97;
  localparam int TimeoutAutozeroEnd = 170;
  localparam int WarmupConversions = 1;
  localparam real WarmupChargeNs = 15.0;
  localparam real EdgeGuardNs = 0.05;
  localparam real ValidLimitNs = 900.0;
  localparam real ReadyLimitNs = 1000.0;
  localparam real ChargeLimitNs = 25.0;
  localparam real ReadyLowLimitNs = 1800.0;
  localparam real RefreshRaceStepNs = 0.25;

  typedef enum int {
    Sweep,
    ReadyTime,
    CodeRange,
    HeldHit,
    IgnoredHits,
    TripArmed,
    TripStop,
    NoTrip,
    Refresh,
    RefreshRace,
    ResetMidway,
    ReadyEdge,
    WarmupReset,
    WarmupHits,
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
      ReadyTime: return "ready_time";
      CodeRange: return "code_range";
      HeldHit: return "held_hit";
      IgnoredHits: return "ignored_hits";
      TripArmed: return "trip_armed";
      TripStop: return "trip_stop";
      NoTrip: return "no_trip";
      Refresh: return "refresh";
      RefreshRace: return "refresh_race";
      ResetMidway: return "reset_midway";
      ReadyEdge: return "ready_edge";
      WarmupReset: return "warmup_reset";
      WarmupHits: return "warmup_hits";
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
  // edge and high from SF * T + offset after it, where T is the measured CHARGE pulse. With
  // trip_chatter it also drops for 1 ns after the edge that samples it and pulses in the
  // auto-zero, as a comparator without hysteresis can.
  logic armed_trip = 1'bx;
  bit trip_enabled = 1'b1;
  bit stale_pulse = 1'b0;
  bit stale_level = 1'b0;
  bit trip_chatter = 1'b0;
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

  // TRIP low for a while and back high, or high for a while in the auto-zero and then unknown
  task automatic trip_dip(input real delay_ns, input real width_ns);
    #(delay_ns) trip = 1'b0;
    #(width_ns) trip = 1'b1;
  endtask

  task automatic trip_pulse(input real delay_ns, input real width_ns);
    #(delay_ns) trip = 1'b1;
    #(width_ns) trip = 1'bx;
  endtask

  // Output edges of one slot
  int charge_rises, charge_falls, discharge_rises, discharge_falls, valid_rises, ready_rises;
  int ready_falls, az_pre_rises;
  real charge_rose_at, charge_fell_at, discharge_rose_at, discharge_fell_at, valid_rose_at;
  real ready_rose_at, ready_fell_at, az_pre_fell_at, az_inv_fell_at;
  real charge_rise_times[$], charge_fall_times[$], discharge_rise_times[$];
  real discharge_fall_times[$], trip_rise_times[$];

  always @(posedge charge) begin
    charge_rises++;
    charge_rose_at = $realtime;
    charge_rise_times.push_back($realtime);
  end
  always @(negedge charge) begin
    charge_falls++;
    charge_fell_at = $realtime;
    charge_fall_times.push_back($realtime);
  end
  always @(posedge discharge) begin
    discharge_rises++;
    discharge_rose_at = $realtime;
    discharge_rise_times.push_back($realtime);
  end
  always @(negedge discharge) begin
    discharge_falls++;
    discharge_fell_at = $realtime;
    discharge_fall_times.push_back($realtime);
  end
  always @(posedge trip) if (trip === 1'b1) trip_rise_times.push_back($realtime);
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
  always @(negedge az_pre) az_pre_fell_at = $realtime;
  always @(negedge az_inv) az_inv_fell_at = $realtime;

  // Whole-run limits
  // CHARGE may never stay high past the longest interval, and READY may stay low outside
  // reset only for a time-out and its long auto-zero, after a refresh's warm-up at most.
  real charge_high_since = -1.0, ready_low_since = -1.0;
  real longest_charge_ns = 0.0, longest_ready_low_ns = 0.0;
  bit charge_reported, ready_reported;

  always @(posedge charge) begin
    charge_high_since = $realtime;
    charge_reported = 1'b0;
  end
  always @(negedge charge) begin
    if (charge_high_since >= 0.0 && !charge_reported) begin
      check($realtime - charge_high_since <= ChargeLimitNs, $sformatf(
            "CHARGE high for %.3f ns, expected at most 25 ns", $realtime - charge_high_since));
      if ($realtime - charge_high_since > longest_charge_ns)
        longest_charge_ns = $realtime - charge_high_since;
    end
    charge_high_since = -1.0;
  end

  always @(negedge ready) begin
    ready_low_since = rst_n === 1'b1 ? $realtime : -1.0;
    ready_reported = 1'b0;
  end
  always @(negedge rst_n) ready_low_since = -1.0;
  always @(posedge ready) begin
    if (ready_low_since >= 0.0 && !ready_reported) begin
      check($realtime - ready_low_since <= ReadyLowLimitNs, $sformatf(
            "READY low for %.3f ns outside reset, expected at most 1800 ns",
            $realtime - ready_low_since));
      if ($realtime - ready_low_since > longest_ready_low_ns)
        longest_ready_low_ns = $realtime - ready_low_since;
    end
    ready_low_since = -1.0;
  end

  // A stuck line never gives the edge that ends it, so it is also reported as it passes
  // its limit.
  always @(posedge clk) begin
    if (charge === 1'b1 && charge_high_since >= 0.0 && !charge_reported &&
        $realtime - charge_high_since > ChargeLimitNs) begin
      charge_reported = 1'b1;
      check(1'b0, $sformatf("CHARGE high since %.3f ns, expected at most 25 ns",
                            charge_high_since));
    end
    if (ready_low_since >= 0.0 && !ready_reported &&
        $realtime - ready_low_since > ReadyLowLimitNs) begin
      ready_reported = 1'b1;
      check(1'b0, $sformatf("READY low since %.3f ns outside reset, expected at most 1800 ns",
                            ready_low_since));
    end
  end

  task automatic clear_record();
    charge_rises = 0;
    charge_falls = 0;
    discharge_rises = 0;
    discharge_falls = 0;
    valid_rises = 0;
    ready_rises = 0;
    ready_falls = 0;
    az_pre_rises = 0;
    charge_rose_at = -1.0;
    charge_fell_at = -1.0;
    discharge_rose_at = -1.0;
    discharge_fell_at = -1.0;
    valid_rose_at = -1.0;
    ready_rose_at = -1.0;
    ready_fell_at = -1.0;
    az_pre_fell_at = -1.0;
    az_inv_fell_at = -1.0;
    charge_rise_times.delete();
    charge_fall_times.delete();
    discharge_rise_times.delete();
    discharge_fall_times.delete();
    trip_rise_times.delete();
  endtask

  // Extra stimulus of a conversion
  real hold_past_ready = 0.0;
  bit valid_limit = 1'b1;
  bit hit_in_charge, hit_in_discharge, hit_in_autozero, hit_over_ready, hit_before_ready;
  bit refresh_in_charge, refresh_in_discharge, refresh_in_autozero, refresh_at_first_edge;
  int refreshes_taken;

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
  // where the count is j, so code = j and VALID rises at D(j + 1). With no stop the count
  // reaches 88 at D(89), which gives OVERFLOW and code 127. A trip seen before count 4 is
  // taken as stale, so it also ends in OVERFLOW. Whatever the trip, AZ_PRE falls at D(96)
  // and READY rises at D(97), or at D(169) and D(170) after a time-out.
  function automatic int expected_code(input real interval_ns);
    return int'($floor((stretch_factor * interval_ns + offset_ns) / PeriodNs)) + 1;
  endfunction

  // DISCHARGE falls at the first TRIP rise after D(4), in the same time step since the RTL
  // has no delays, or else at the edge that ends the count. A TRIP high before D(4) and held
  // over it, as for code 4, is no rise.
  function automatic real discharge_end_at(input real discharge_edge_at, input real stop_at);
    foreach (trip_rise_times[index])
      if (trip_rise_times[index] > discharge_edge_at + IgnoreEdges * PeriodNs &&
          trip_rise_times[index] < stop_at)
        return trip_rise_times[index];
    return stop_at;
  endfunction

  function automatic string discharge_end_name(input real end_at, input real stop_at);
    return end_at < stop_at ? "at the first TRIP rise after the fourth discharge edge" :
        "at the count's last edge, with no TRIP rise after the fourth discharge edge";
  endfunction

  function automatic real autozero_end_ns(input bit timed_out);
    return PeriodNs * (timed_out ? TimeoutAutozeroEnd : AutozeroEnd);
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
  // has sampled it, as a hit just after the edge. A next hit, if asked for, comes 1 us
  // after the hit and must be ignored, because it only follows a time-out.
  task automatic convert(input int interval_ps, input real hold_ns = 50.0,
                         input real next_hold_ns = 0.0);
    real interval, slot_at, discharge_at, trip_ns, valid_at, ready_at, end_at, hold;
    real discharge_end;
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
    ready_at = discharge_at + autozero_end_ns(expect_overflow);
    end_at = hit_at + ReadyLimitNs;
    if (ready_at + PeriodNs > end_at) end_at = ready_at + PeriodNs;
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
      // The sample turns to the hit level at the READY edge itself, but the hit flip-flop
      // was still cleared when the hit rose, so the hit must be ignored.
      if (hit_before_ready) pulse_hit(ready_at - $realtime - 3.0, 8.0);
      if (next_hold_ns > 0.0) pulse_hit(hit_at - $realtime + ReadyLimitNs, next_hold_ns);
      if (next_hold_ns > 0.0) begin
        #(hit_at - $realtime + ReadyLimitNs + PeriodNs);
        check(ready === 1'b0 && charge === 1'b0, $sformatf(
              "READY %b CHARGE %b after the hit 1 us on, expected 0 0", ready, charge));
      end
      if (refresh_in_charge) pulse_refresh(discharge_at - $realtime - 13.0, 6.0);
      if (refresh_in_discharge) pulse_refresh(discharge_at - $realtime + 100.0, 10.0);
      if (refresh_in_autozero) pulse_refresh(valid_at - $realtime + 22.0, 10.0);
      if (refresh_at_first_edge) pulse_refresh(discharge_at - $realtime - 2 * PeriodNs + 3.0, PeriodNs);
      if (refresh_at_first_edge) begin
        #(hit_at - $realtime - 0.001);
        check(ready === 1'b1, $sformatf("READY %b just before the hit, expected 1", ready));
      end
      if (trip_chatter && !expect_overflow) trip_dip(valid_at - $realtime - PeriodNs + 1.0, 1.0);
      if (trip_chatter) begin
        trip_pulse(valid_at - $realtime + 2.0, 3.0);
        trip_pulse(valid_at - $realtime + 300.0, 20.0);
      end
      #(end_at - $realtime);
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
    discharge_end = discharge_end_at(discharge_at, valid_at);
    check(discharge_falls == 1 && near(discharge_fell_at, discharge_end), $sformatf(
          "DISCHARGE fell %0d times, last at %.3f ns, expected once at %.3f ns, %s",
          discharge_falls, discharge_fell_at, discharge_end,
          discharge_end_name(discharge_end, valid_at)));
    check(valid_rises == 1 && (expect_overflow || valid_rose_at > discharge_at + trip_ns) &&
          valid_rose_at - valid_at <= PeriodNs + 0.0005 &&
          valid_at - valid_rose_at <= PeriodNs + 0.0005, $sformatf(
          "VALID rose %0d times, last at %.3f ns, expected once after the trip near %.3f ns",
          valid_rises, valid_rose_at, valid_at));
    check(code === expect_code, $sformatf("code %0d, expected %0d (T %.3f ns)", code,
                                          expect_code, interval));
    check(overflow === expect_overflow, $sformatf("OVERFLOW %b, expected %b", overflow,
                                                  expect_overflow));
    if (refresh_at_first_edge && near(ready_fell_at, discharge_at - PeriodNs)) refreshes_taken++;
    check(ready_falls == 1 && ready_rises == 1 && near(ready_rose_at, ready_at) &&
          near(az_inv_fell_at, ready_at) && near(az_pre_fell_at, ready_at - PeriodNs), $sformatf(
          "READY fell %0d and rose %0d times, last rise at %.3f ns, AZ_PRE fell at %.3f ns and AZ_INV at %.3f ns, expected READY once at %.3f ns",
          ready_falls, ready_rises, ready_rose_at, az_pre_fell_at, az_inv_fell_at, ready_at));
    if (!expect_overflow)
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

  // Warm-ups
  // Each warm-up starts at a rising edge W0: CHARGE from W0 + 5 ns to W0 + 20 ns, which is
  // the warm-up's discharge edge, then the same count as a conversion, and the next warm-up
  // or READY at the edge that ends its auto-zero. The trip model sees a 15 ns interval.
  function automatic real warmup_ready_at(input real start_at);
    bit timed_out;
    timed_out = !trip_enabled || expected_code(WarmupChargeNs) < IgnoreEdges ||
        expected_code(WarmupChargeNs) > TimeoutCount;
    return start_at + WarmupConversions * (2 * PeriodNs + autozero_end_ns(timed_out));
  endfunction

  // Checked on the record from W0 of the first warm-up to READY. CODE, VALID and OVERFLOW
  // must hold the values given.
  task automatic check_warmups(input real start_at, input logic [6:0] code_before,
                               input logic valid_before, input logic overflow_before);
    real warmup_at, step, stop_after, discharge_end;
    bit timing_ok, timed_out, ends_ok;

    step = (warmup_ready_at(start_at) - start_at) / WarmupConversions;
    timing_ok = charge_rise_times.size() == WarmupConversions &&
        charge_fall_times.size() == WarmupConversions &&
        discharge_rise_times.size() == WarmupConversions;
    warmup_at = start_at;
    for (int index = 0; timing_ok && index < WarmupConversions; index++) begin
      timing_ok = near(charge_rise_times[index], warmup_at + PeriodNs / 2) &&
          near(charge_fall_times[index], warmup_at + 2 * PeriodNs) &&
          near(discharge_rise_times[index], warmup_at + 2 * PeriodNs);
      warmup_at += step;
    end
    check(timing_ok, $sformatf(
          "%0d CHARGE and %0d DISCHARGE pulses, first CHARGE at %.3f ns, expected %0d warm-ups from %.3f ns, %.3f ns apart",
          charge_rise_times.size(), discharge_rise_times.size(),
          charge_rise_times.size() > 0 ? charge_rise_times[0] : -1.0, WarmupConversions,
          start_at + PeriodNs / 2, step));

    // DISCHARGE ends
    timed_out = !trip_enabled || expected_code(WarmupChargeNs) < IgnoreEdges ||
        expected_code(WarmupChargeNs) > TimeoutCount;
    stop_after = PeriodNs * ((timed_out ? TimeoutCount : expected_code(WarmupChargeNs)) + 1);
    ends_ok = discharge_fall_times.size() == WarmupConversions;
    warmup_at = start_at;
    for (int index = 0; ends_ok && index < WarmupConversions; index++) begin
      discharge_end = discharge_end_at(warmup_at + 2 * PeriodNs,
                                       warmup_at + 2 * PeriodNs + stop_after);
      ends_ok = near(discharge_fall_times[index], discharge_end);
      warmup_at += step;
    end
    check(ends_ok, $sformatf(
          "DISCHARGE fell %0d times, first at %.3f ns, expected once in each of %0d warm-ups, at the trip or the count's last edge",
          discharge_fall_times.size(),
          discharge_fall_times.size() > 0 ? discharge_fall_times[0] : -1.0, WarmupConversions));
    check(ready_rises == 1 && near(ready_rose_at, warmup_ready_at(start_at)), $sformatf(
          "READY rose %0d times, last at %.3f ns, expected once at %.3f ns", ready_rises,
          ready_rose_at, warmup_ready_at(start_at)));
    check(valid_rises == 0 && valid === valid_before && code === code_before &&
          overflow === overflow_before, $sformatf(
          "VALID rose %0d times, VALID %b, code %0d, OVERFLOW %b after the warm-ups, expected %b, %0d, %b",
          valid_rises, valid, code, overflow, valid_before, code_before, overflow_before));
    check(az_pre_rises == WarmupConversions, $sformatf(
          "AZ_PRE rose %0d times in the warm-ups, expected %0d", az_pre_rises,
          WarmupConversions));
    check({charge, discharge, az_pre, az_inv, ready} === 5'b00001, $sformatf(
          "CHARGE, DISCHARGE, AZ_PRE, AZ_INV, READY %b%b%b%b%b after the warm-ups, expected 00001",
          charge, discharge, az_pre, az_inv, ready));
  endtask

  // Hits in the first warm-up (charge, discharge, auto-zero, the gap to the second) and one
  // held high across READY
  task automatic hits_in_warmups(input real start_at);
    real ready_at;
    ready_at = warmup_ready_at(start_at);
    fork
      pulse_hit(start_at - $realtime + 7.0, 3.0);
      pulse_hit(start_at - $realtime + 300.0, 20.0);
      pulse_hit(start_at - $realtime + 880.0, 20.0);
      pulse_hit(start_at - $realtime + 968.0, 9.0);
      pulse_hit(ready_at - $realtime - 30.0, 70.0);
    join_none
  endtask

  // Reset between edges, then the reset's own auto-zero and the warm-ups
  // The auto-zero ends at the eighth edge after the release, which starts the first warm-up.
  task automatic reset_and_warm_up(input bit with_hits);
    real start_at;

    @(posedge clk);
    hit_at = $realtime;
    #2 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    clear_record();
    start_at = $realtime + 3.0 + PeriodNs * (AutozeroCycles - 1);
    if (with_hits) hits_in_warmups(start_at);
    #(warmup_ready_at(start_at) - $realtime - 1.0);
    check(ready === 1'b0, "READY high 1 ns before the end of the warm-ups, expected low");
    #(PeriodNs + 1.0);
    check_warmups(start_at, '0, 1'b0, 1'b0);
    wait (hit === 1'b0);
  endtask

  // Refresh while armed
  // The edge that takes the refresh drops READY, and the next edge starts the first warm-up.
  task automatic refresh_armed(input bit with_hits);
    real start_at, taken_at;
    logic [6:0] code_before;
    logic valid_before, overflow_before;

    @(posedge clk);
    hit_at = $realtime;
    clear_record();
    code_before = code;
    valid_before = valid;
    overflow_before = overflow;
    check(ready === 1'b1, "READY low before the refresh, expected high");
    taken_at = $realtime + PeriodNs;
    start_at = taken_at + PeriodNs;
    if (with_hits) hits_in_warmups(start_at);
    pulse_refresh(3.0, 10.0);
    #(warmup_ready_at(start_at) - $realtime - 1.0);
    check(ready_falls == 1 && near(ready_fell_at, taken_at) && ready === 1'b0, $sformatf(
          "READY fell %0d times, last at %.3f ns, READY %b 1 ns before the end of the warm-ups, expected to fall once at %.3f ns",
          ready_falls, ready_fell_at, ready, taken_at));
    #(PeriodNs + 1.0);
    check_warmups(start_at, code_before, valid_before, overflow_before);
    wait (hit === 1'b0);
  endtask

  // Reset during a conversion
  // The reset starts 2 ns after an edge and lasts 25 ns, so it is released between edges.
  task automatic reset_midway(input real reset_after_ns);
    real slot_at, start_at;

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
        clear_record();
        start_at = $realtime + 3.0 + PeriodNs * (AutozeroCycles - 1);
        #(warmup_ready_at(start_at) - $realtime + PeriodNs);
        check_warmups(start_at, '0, 1'b0, 1'b0);
      end
    join
  endtask

  // Hit in the time step of the edge that raises READY
  // Whichever way the race goes, the hit must be converted whole or ignored whole.
  task automatic hit_at_ready_edge();
    @(posedge clk);
    hit_at = $realtime + 5.0;
    pulse_hit(5.0, 5.0);
    @(posedge discharge);
    repeat (AutozeroEnd) @(posedge clk);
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
    for (int index = 0; index < CaseCount; index++) begin
      case_checks[index] = 0;
      case_failures[index] = 0;
    end
    rst_n = 1'bx;
    hit = 1'b0;
    refresh = 1'b0;

    // Power-up, the reset's auto-zero and the warm-ups, then codes right after READY
    start_case(WarmupReset);
    reset_and_warm_up(1'b0);
    convert(15000);
    convert(10050);
    convert(19950);

    // READY at its fixed edge at both ends and at the edges of the range
    start_case(ReadyTime);
    convert(10050);
    convert(19950);
    convert(10001);
    convert(20000);

    start_case(Sweep);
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

    // The convert bench's 600 ns hit, hits held 40 ns past READY, one from the auto-zero, and
    // one rising 3 ns before READY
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
    hit_before_ready = 1'b1;
    convert(17500);
    hit_before_ready = 1'b0;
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

    // TRIP dropping and rising again before the count ends and pulsing in the auto-zero, also
    // after a time-out, then a stale level over the fourth edge with no trip after it
    start_case(TripStop);
    trip_chatter = 1'b1;
    convert(10050);
    convert(15000);
    convert(19950);
    trip_enabled = 1'b0;
    convert(15000);
    trip_enabled = 1'b1;
    trip_chatter = 1'b0;
    stale_level = 1'b1;
    trip_enabled = 1'b0;
    convert(15000);
    trip_enabled = 1'b1;
    stale_level = 1'b0;
    convert(15000);

    // Time-outs, each with the hit 1 us later ignored (a pulse, then one held past READY)
    start_case(NoTrip);
    trip_enabled = 1'b0;
    convert(19950, 50.0, 50.0);
    trip_enabled = 1'b1;
    convert(15000);
    trip_enabled = 1'b0;
    convert(10050, 600.0, 600.0);
    trip_enabled = 1'b1;
    convert(10050);
    convert(19950);

    // Refresh while armed and its warm-ups, one set timing out, then refreshes during the
    // charge, the discharge and the auto-zero, which are ignored
    start_case(Refresh);
    refresh_armed(1'b0);
    convert(15000);
    convert(19950);
    trip_enabled = 1'b0;
    refresh_armed(1'b0);
    trip_enabled = 1'b1;
    convert(10050);
    refresh_in_charge = 1'b1;
    convert(19950);
    refresh_in_charge = 1'b0;
    refresh_in_discharge = 1'b1;
    refresh_in_autozero = 1'b1;
    convert(12500);
    refresh_in_discharge = 1'b0;
    refresh_in_autozero = 1'b0;
    convert(15000);

    // Hits from 5 ns before the edge that samples a refresh up to that edge, which is their
    // first counted edge. Each must be converted whether or not the refresh is taken.
    // The RTL has no clock-to-output delay, so only the hit in the time step of the edge can
    // race the refresh. Icarus applies it ahead of the clock, so hit_sampled takes it while
    // refresh_taken still reads hit_seen low, and the case checks that this happened.
    start_case(RefreshRace);
    refresh_at_first_edge = 1'b1;
    refreshes_taken = 0;
    for (int step = int'(5.0 / RefreshRaceStepNs); step >= 0; step--) begin
      interval_ps = 10000 + int'(step * RefreshRaceStepNs * 1000.0);
      if (clear_of_edges(interval_ps)) convert(interval_ps);
    end
    refresh_at_first_edge = 1'b0;
    check(refreshes_taken > 0, "the refresh was taken with none of the hits, expected with the hit at the edge");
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

    // Hits during the warm-ups after a reset and after a refresh
    start_case(WarmupHits);
    reset_and_warm_up(1'b1);
    convert(10050);
    convert(15000);
    refresh_armed(1'b1);
    convert(19950);
    convert(15000);

    for (int index = 0; index < CaseCount; index++)
      $display("case %s: %0d checks, %0d failures", case_name(case_t'(index)),
               case_checks[index], case_failures[index]);
    $display("longest hit to VALID %.3f ns and hit to READY %.3f ns of a conversion in range",
             worst_valid_ns, worst_ready_ns);
    $display("longest CHARGE pulse %.3f ns and READY low %.3f ns outside reset",
             longest_charge_ns, longest_ready_low_ns);
    $display("logic_summary checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Watchdog
  // A hung bench still reports, with one failure more, so it is never read as a pass.
  initial begin
    #((SweepHits + 150) * 1100.0);
    $display("FAIL watchdog at %.3f ns: the bench did not finish", $realtime);
    $display("logic_summary checks=%0d failures=%0d", checks + 1, failures + 1);
    $finish;
  end

endmodule
