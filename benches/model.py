#!/usr/bin/env python3
"""Model bench: block runs of the bias, core and comparator set the model, checked on a two-point stretcher run."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gavrel import measure  # noqa: E402
from gavrel.benchpost import memory_run, stretch_runs  # noqa: E402
from gavrel.measure import MeasureError  # noqa: E402
from gavrel.spicedeck import DeckError, deck_head, environment, finish, prepare, start, without_includes  # noqa: E402
from model import gavrel_model  # noqa: E402
from model.gavrel_model import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS_USED = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1",
              "sky130_fd_sc_hd__and2b_1"]

# Two-point run, as the mismatch bench
INTERVALS = ("11n", "19n")

# Memory runs: a 15 ns conversion after each previous interval. The auto-zero ends a fixed
# time after the first charge ends, as the control does. The sink stops at the comparator's
# edge through a kit flip-flop armed 40 ns into the discharge, as the control's trip stop
# does, and the auto-zero starts at the nominal trip plus TRIP_MARGIN, which must cover the
# corner's offset.
PREVIOUS_NS = (10.05, 19.95)
MEMORY_NS = 15.0
HIT_NS, GAP_NS, EDGE_NS = 70.0, 2.0, 0.2
AZ_PRE_END_NS, AZ_INV_END_NS = 960.0, 970.0
STOP_ARMED_NS = 40.0
# The stop clears after the first discharge has ended, so that the gate cannot pass a glitch.
STOP_CLEAR_NS = 10.0
ARMED_NS = 20.0
TRIP_MARGIN_NS = 30.0

# At most two ngspice runs at once, each on one thread
WORKERS = 2

# Hold estimate: half an LSB of input, and the armed time at which the drift is read
HALF_LSB = 125e-12
HOLD_PROBE = 1e-6

# DC sweep span above V0, and the pause that lets the ramp settle before it is read
FIT_SPAN = 0.32
RAMP_SETTLE = 30e-9

# Comparator runs: falls at the discharge slope that cross the auto-zero level 400 and 800 ns after AZ_INV opens
CROSSINGS_NS = (400.0, 800.0)

class BenchError(Exception):
    pass


def run(folder, name, text):
    return finish(folder, name, start(folder, name, text))


def printed(log, name):
    match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise BenchError(f"the run printed no {name}")
    try:
        return float(match[-1])
    except ValueError:
        raise BenchError(f"{name} = {match[-1]} is not a number") from None


# Two-point run of the whole stretcher

def stretch_deck(env, folder, interval):
    drive = without_includes(ROOT / "benches/stretcher_drive.spice")
    return (deck_head("Gavrel model bench: whole stretcher at one interval", env, folder)
            + drive + f"""
.control
set num_threads=1
save charge discharge trip ramp az_inv
alterparam tcharge={interval}
reset
tran 20p 1u 0 1n
wrdata stretch_{interval}.txt v(charge) v(discharge) v(trip) v(ramp)
wrdata armed_{interval}.txt v(az_inv) v(charge)
.endc
.end
""")


# Memory run: two conversions with the new control's auto-zero timing

def levels(edges, high_first):
    """PWL text of a control line that toggles at each edge time (ns), with 200 ps edges."""
    low, high = "0", "{vdd}"
    level = high if high_first else low
    points = [f"0 {level}"]
    for edge in edges:
        following = low if level == high else high
        points.append(f"{edge:.4f}n {level} {edge + EDGE_NS:.4f}n {following}")
        level = following
    return "pwl(" + " ".join(points) + ")"


def memory_timing(previous):
    """Edge times in ns of the memory run after a previous interval (ns), and its stop time."""
    end = HIT_NS + previous
    cut = end + GAP_NS + gavrel_model.NOMINAL_FACTOR * previous + TRIP_MARGIN_NS
    hit = end + AZ_INV_END_NS + ARMED_NS
    stop = hit + MEMORY_NS + GAP_NS + gavrel_model.NOMINAL_FACTOR * MEMORY_NS + 2 * TRIP_MARGIN_NS
    return {
        "az_pre": [40.0, cut, end + AZ_PRE_END_NS],
        "az_inv": [50.0, cut, end + AZ_INV_END_NS],
        "charge": [HIT_NS, end, hit, hit + MEMORY_NS],
        "discharge": [end + GAP_NS, cut, hit + MEMORY_NS + GAP_NS],
        "stop_armed": [end + GAP_NS + STOP_ARMED_NS, cut + STOP_CLEAR_NS],
    }, stop


def memory_deck(env, folder, previous):
    edges, stop = memory_timing(previous)
    return deck_head(f"Gavrel model bench: 15 ns conversion after {previous} ns", env, folder) + f"""
vvdd vdd 0 {{vdd}}
iref vdd iref 10u
xstretcher vdd 0 iref charge discharge az_pre az_inv ramp trip gavrel_stretcher

* auto-zero from the operating point, charge, discharge past the trip, auto-zero to its fixed end, second charge
vazpre azpre_src 0 {levels(edges["az_pre"], True)}
vazinv azinv_src 0 {levels(edges["az_inv"], True)}
vcharge charge_src 0 {levels(edges["charge"], False)}
vdischarge discharge_src 0 {levels(edges["discharge"], False)}
vstop stop_src 0 {levels(edges["stop_armed"], False)}

rs1 azpre_src azpre_in 50
rs2 azinv_src azinv_in 50
rs3 charge_src charge_in 50
rs4 discharge_src discharge_in 50
rs5 stop_src stop_in 50
xb1 azpre_in 0 0 vdd vdd az_pre sky130_fd_sc_hd__buf_2
xb2 azinv_in 0 0 vdd vdd az_inv sky130_fd_sc_hd__buf_2
xb3 charge_in 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xb4 discharge_in 0 0 vdd vdd sinking sky130_fd_sc_hd__buf_2
xb5 trip 0 0 vdd vdd trip_read sky130_fd_sc_hd__buf_1
xb6 stop_in 0 0 vdd vdd stop_armed sky130_fd_sc_hd__buf_1

* trip stop
xtrip_seen trip_read vdd stop_armed 0 0 vdd vdd trip_seen sky130_fd_sc_hd__dfrtp_1
xsink_gate trip_seen sinking 0 0 vdd vdd discharge sky130_fd_sc_hd__and2b_1

.control
set num_threads=1
save charge discharge trip ramp
tran 20p {stop:.1f}n 0 1n
wrdata {memory_name(previous)}.txt v(charge) v(discharge) v(trip) v(ramp)
.endc
.end
"""


def memory_name(previous):
    return f"memory_{previous:g}n"


# Core: auto-zero level, currents against the ramp level, leakage, ramp capacitance

def core_deck(env, folder):
    return deck_head("Gavrel model bench: core currents, leakage and ramp capacitance", env, folder) + """
vdd vdd 0 {vdd}

* auto-zero level of the whole stretcher
iref0 vdd iref0 10u
xlevel vdd 0 iref0 0 0 vdd vdd ramp0 trip0 gavrel_stretcher

* charge and discharge states on one swept ramp source
* The steering inputs are static levels here: a DC block run has no edges to shape.
iref1 vdd iref1 10u
xbias1 vdd 0 iref1 vbp1 vbpc1 vbnc1 vbt1 vref1 vbp1_idle vbpc1_idle vbnc1_idle vbt1_idle vref1_idle gavrel_bias
xcore1 vdd 0 vbp1 vbpc1 vbnc1 vdd 0 ramp1 gavrel_core
vsense1 ramp ramp1 0
iref2 vdd iref2 10u
xbias2 vdd 0 iref2 vbp2 vbpc2 vbnc2 vbt2 vref2 vbp2_idle vbpc2_idle vbnc2_idle vbt2_idle vref2_idle gavrel_bias
xcore2 vdd 0 vbp2 vbpc2 vbnc2 0 vdd ramp2 gavrel_core
vsense2 ramp ramp2 0
vramp ramp 0 0.7

* both pairs at the dump side, and the comparator with its auto-zero switches open
iref3 vdd iref3 10u
xbias3 vdd 0 iref3 vbp3 vbpc3 vbnc3 vbt3 vref3 vbp3_idle vbpc3_idle vbnc3_idle vbt3_idle vref3_idle gavrel_bias
xcore3 vdd 0 vbp3 vbpc3 vbnc3 0 0 ramp3 gavrel_core
xcomparator3 vdd 0 vbt3 vref3 ramp4 0 0 trip3 gavrel_comparator
vsense3 hold ramp3 0
vsense4 hold ramp4 0
vhold hold 0 0.7 ac 1

.control
set num_threads=1
op
let v0 = v(ramp0)
echo v0 = $&v0
alter vhold dc = $&v0
op
let core_leak = i(vsense3)
let comparator_leak = i(vsense4)
echo core_leak = $&core_leak
echo comparator_leak = $&comparator_leak
ac lin 1 1meg 1meg
let c_ramp = abs(imag(i(vhold))) / (2 * pi * 1meg)
let c_core = abs(imag(i(vsense3))) / (2 * pi * 1meg)
echo c_ramp = $&c_ramp
echo c_core = $&c_core
let low = op1.v0 - 0.02
let high = op1.v0 + 0.4
dc vramp $&low $&high 5m
let charging = -i(vsense1)
let discharging = i(vsense2)
wrdata core_dc.txt charging discharging
.endc
.end
"""


# Core on its own C_R: charge per interval, edge charges and the discharge slope at V0

def ramp_deck(env, folder, v0):
    return deck_head("Gavrel model bench: core on its own ramp capacitor, two intervals", env, folder) + f"""
vdd vdd 0 {{vdd}}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbnc vbt vref vbp_idle vbpc_idle vbnc_idle vbt_idle vref_idle gavrel_bias
xcore vdd 0 vbp vbpc vbnc charge discharge ramp gavrel_core
.ic v(ramp)={v0}

* one charge of 10 or 20 ns, a {RAMP_SETTLE * 1e9:g} ns pause to read the peak, then the discharge
.param width=10n
vcharge charge_src 0 pulse(0 {{vdd}} 100n 200p 200p {{width-200p}} 10u)
vdischarge discharge_src 0 pulse(0 {{vdd}} {{100n+width+{RAMP_SETTLE * 1e9:g}n}} 200p 200p 2u 10u)
rcharge charge_src charge_in 50
rdischarge discharge_src discharge_in 50
xbuf1 charge_in 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xbuf2 discharge_in 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2

* Each interval starts from the operating point, as the stretch benches do.
.control
set num_threads=1
save charge discharge ramp
foreach width 10n 20n
  alterparam width=$width
  reset
  tran 50p 1100n 0 1n
  set file = ramp_{{$width}}.txt
  wrdata $file v(charge) v(discharge) v(ramp)
end
.endc
.end
"""


# Comparator: delay at the discharge slope, twice, for the drift of its trip level

def comparator_deck(env, folder, v0, slope):
    lines = []
    for index, cross in enumerate(CROSSINGS_NS):
        lift = slope * (cross - 60.0) * 1e-9
        bottom = 270.0 + (lift + 0.05) / slope * 1e9
        lines.append(f"""
iref{index} vdd iref{index} 10u
xbias{index} vdd 0 iref{index} vbp{index} vbpc{index} vbnc{index} vbt{index} vref{index} vbp{index}_idle vbpc{index}_idle vbnc{index}_idle vbt{index}_idle vref{index}_idle gavrel_bias
xcomparator{index} vdd 0 vbt{index} vref{index} ramp{index} az_pre az_inv trip{index} gavrel_comparator
xread{index} trip{index} 0 0 vdd vdd trip_read{index} sky130_fd_sc_hd__buf_1
vramp{index} ramp{index} 0 pwl(0 {v0} 250n {v0} 270n {v0 + lift} {bottom}n {v0 - 0.05})""")
    return deck_head("Gavrel model bench: comparator delay at the discharge slope", env, folder) + f"""
vdd vdd 0 {{vdd}}

* The ramp is a source here so that its slope is exactly the corner's discharge slope.
{''.join(lines)}

* auto-zero through kit buffers, AZ_PRE ahead of AZ_INV
vazpre azpre_src 0 pwl(0 {{vdd}} 200n {{vdd}} 200.2n 0)
vazinv azinv_src 0 pwl(0 {{vdd}} 210n {{vdd}} 210.2n 0)
razpre azpre_src azpre_in 50
razinv azinv_src azinv_in 50
xbufpre azpre_in 0 0 vdd vdd az_pre sky130_fd_sc_hd__buf_2
xbufinv azinv_in 0 0 vdd vdd az_inv sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save az_inv ramp0 ramp1 trip0 trip1
tran 0.1n {210 + max(CROSSINGS_NS) + 100}n 0 0.5n
wrdata comparator.txt v(az_inv) v(ramp0) v(trip0) v(ramp1) v(trip1)
.endc
.end
"""


def jitter_deck(env, folder):
    """The jitter bench on this corner's cells, with the stretcher drive that it includes."""
    body = without_includes(ROOT / "benches/jitter.sp").split("\n", 1)[1]
    body = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", "", body)
    return (deck_head("Gavrel model bench: jitter terms from .noise", env, folder)
            + without_includes(ROOT / "benches/stretcher_drive.spice") + body)


# Figures from the block runs

def linear_fit(x, y, span):
    inside = (x >= 0) & (x <= span)
    if inside.sum() < 5:
        raise BenchError("the DC sweep does not cover the ramp swing")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    return intercept, slope


def ramp_figures(folder, vdd):
    """Peak, crossing time and slope at the crossing of the start level, for each interval."""
    level = vdd / 2
    records = []
    for width in ("10n", "20n"):
        waves = measure.read_waveform(folder / f"ramp_{width}.txt", ["charge", "discharge", "ramp"])
        time, ramp = waves["time"], waves["ramp"]
        rise = measure.crossings(time, waves["charge"], level, 1)
        fall = measure.crossings(time, waves["charge"], level, -1)
        start = measure.crossings(time, waves["discharge"], level, 1)
        if len(rise) != 1 or len(fall) != 1 or len(start) != 1:
            raise BenchError(f"the {width} ramp run should hold one charge and one discharge")
        base = np.interp(rise[0] - 5e-9, time, ramp)
        peak = np.interp(start[0] - 1e-9, time, ramp) - base
        cross = measure.first_after(measure.crossings(time, ramp, base, -1), start[0], "ramp back at its start")
        window = (time >= cross - 40e-9) & (time <= cross)
        slope = -np.polyfit(time[window], ramp[window], 1)[0]
        records.append({"width": fall[0] - rise[0], "peak": peak, "cross": cross - start[0], "slope": slope})
    return records


def comparator_figures(folder, v0, vdd):
    waves = measure.read_waveform(folder / "comparator.txt", ["az_inv", "ramp0", "trip0", "ramp1", "trip1"])
    time, level = waves["time"], vdd / 2
    opened = measure.first_after(measure.crossings(time, waves["az_inv"], level, -1), 0.0, "AZ_INV fall")
    delays, since = [], []
    for index in range(2):
        cross = measure.first_after(measure.crossings(time, waves[f"ramp{index}"], v0, -1), 300e-9, "ramp crossing")
        trip = measure.first_after(measure.crossings(time, waves[f"trip{index}"], level, 1), cross - 50e-9, "TRIP rise")
        delays.append(trip - cross)
        since.append(cross - opened)
    return delays, since


def block_runs(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    core_log = run(folder, "core", core_deck(env, folder))
    v0 = printed(core_log, "v0")
    c_ramp = printed(core_log, "c_ramp")
    c_core = printed(core_log, "c_core")
    core_leak = printed(core_log, "core_leak")
    comparator_leak = printed(core_log, "comparator_leak")

    sweep = np.loadtxt(folder / "core_dc.txt")
    x = sweep[:, 0] - v0
    i_charge_dc, slope_charge = linear_fit(x, sweep[:, 1], FIT_SPAN)
    i_discharge_dc, slope_discharge = linear_fit(x, sweep[:, 3], FIT_SPAN)
    if not x[0] < 0 < x[-1]:
        raise BenchError("the DC sweep does not hold V0")
    i_hi, i_lo = np.interp(0.0, x, sweep[:, 1]), np.interp(0.0, x, sweep[:, 3])

    run(folder, "ramp", ramp_deck(env, folder, v0))
    short, long = ramp_figures(folder, vdd)

    # Charges on the core's own C_R, with the DC sweep's conductance
    # The core run includes its own leakage in every phase, which the model books apart.
    g_charge, g_discharge = -slope_charge, slope_discharge
    mean_peak = (short["peak"] + long["peak"]) / 2
    i_charge = c_core * (long["peak"] - short["peak"]) / (long["width"] - short["width"]) + g_charge * mean_peak + core_leak
    q_charge = c_core * short["peak"] - (i_charge - core_leak) * short["width"]

    # The sink current is still settling when the ramp crosses V0, and its switched node
    # takes a share of the ramp's charge at the discharge start. The mean current between
    # the two crossings holds both, over the range of trip times that sets SF.
    i_discharge = c_core * (long["peak"] - short["peak"]) / (long["cross"] - short["cross"]) - core_leak
    q_discharge = (i_discharge + core_leak) * short["cross"] - c_core * short["peak"]

    slope = i_discharge / c_ramp
    run(folder, "comparator", comparator_deck(env, folder, v0, slope))
    delays, since = comparator_figures(folder, v0, vdd)
    drift_trip = -slope * (delays[1] - delays[0]) / (since[1] - since[0])
    comparator_delay = delays[0] + drift_trip * since[0] / slope

    jitter_log = run(folder, "jitter", jitter_deck(env, folder))

    extra = {"v0": v0, "c_core": c_core, "i_charge_dc": i_charge_dc, "i_discharge_dc": i_discharge_dc,
             "i_hi": i_hi, "i_lo": i_lo, "core_leak": core_leak,
             "i_discharge_at_v0": c_core * long["slope"]}
    return {
        "c_ramp": c_ramp,
        "i_charge": i_charge,
        "g_charge": g_charge,
        "i_discharge": i_discharge,
        "g_discharge": g_discharge,
        "i_leak": core_leak + comparator_leak,
        "q_charge": q_charge,
        "q_discharge": q_discharge,
        "drift_trip": drift_trip,
        "comparator_delay": comparator_delay,
        "jitter_comparator": printed(jitter_log, "comparator_ps") * 1e-12,
        "jitter_ktc": printed(jitter_log, "ktc_ps") * 1e-12,
        "jitter_source": printed(jitter_log, "source_ps") * 1e-12,
    }, extra


# Transistor run: intervals, discharge-to-trip times, gap and armed time at the core

def transistor_run(folder, vdd):
    intervals, durations = stretch_runs(folder)
    level = vdd / 2
    armed, gaps = [], []
    for interval in INTERVALS:
        waves = measure.read_waveform(folder / f"armed_{interval}.txt", ["az_inv", "charge"])
        opened = measure.first_after(measure.crossings(waves["time"], waves["az_inv"], level, -1), 0.0, "AZ_INV fall")
        armed.append(measure.first_after(measure.crossings(waves["time"], waves["charge"], level, 1), opened,
                                         "CHARGE rise") - opened)
        stretch = measure.read_waveform(folder / f"stretch_{interval}.txt", ["charge", "discharge", "trip", "ramp"])
        end = measure.first_after(measure.crossings(stretch["time"], stretch["charge"], level, -1), 0.0, "CHARGE fall")
        gaps.append(measure.first_after(measure.crossings(stretch["time"], stretch["discharge"], level, 1), end,
                                        "DISCHARGE rise") - end)
    return intervals, durations, float(np.mean(armed)), float(np.mean(gaps))


# Stretch factor from the DC currents, with the corrections that lead to the fitted one

def dc_factor(model, extra, intervals, settings):
    """I_hi / I_lo at V0, and the corrections in % of it that lead to the fitted factor.

    Each correction puts one more of the fitted terms into the model, in the order of the
    table. The DC currents hold the core's own leakage, so the leakage step adds the
    comparator's. The charge and discharge currents of the fit are the mean currents of the
    ramp runs, so the charge shared at the steering edges and the settling of the sink
    after its edge show up there and nowhere else.
    """
    def factor(p):
        return gavrel_model.stretch_factor(p, intervals[0], intervals[1], **settings)

    core_leak = extra["core_leak"]
    p = replace(model, i_charge=extra["i_hi"], i_discharge=extra["i_lo"], g_charge=0.0, g_discharge=0.0,
                i_leak=0.0, q_charge=0.0, q_discharge=0.0, drift_trip=0.0, memory=0.0)
    stages = {
        "conductance": dict(g_charge=model.g_charge, g_discharge=model.g_discharge),
        "leakage": dict(i_charge=extra["i_hi"] + core_leak, i_discharge=extra["i_lo"] - core_leak,
                        i_leak=model.i_leak),
        "sharing": dict(i_charge=model.i_charge),
        "settling": dict(i_discharge=model.i_discharge),
        "drift": dict(drift_trip=model.drift_trip),
        "edges": dict(q_charge=model.q_charge, q_discharge=model.q_discharge),
    }
    start = previous = factor(p)
    corrections = {}
    for name, change in stages.items():
        p = replace(p, **change)
        value = factor(p)
        corrections[name] = 100 * (value - previous) / start
        previous = value
    return start, corrections, previous


# Memory term from the two memory runs

def memory_term(folder, vdd):
    previous, durations = [], []
    for interval in PREVIOUS_NS:
        before, now, duration = memory_run(folder / f"{memory_name(interval)}.txt", vdd / 2)
        print(f"memory run after {before * 1e9:.4f} ns: interval {now * 1e9:.4f} ns, discharge to trip {duration * 1e9:.3f} ns")
        previous.append(before)
        durations.append(duration)
    return measure.memory_ps_per_ns(previous, durations, gavrel_model.NOMINAL_FACTOR)


def simulate(env, folder):
    """Every run of the bench, on at most WORKERS ngspice processes at once."""
    pool = ThreadPoolExecutor(WORKERS)
    try:
        jobs = [pool.submit(run, folder, memory_name(previous), memory_deck(env, folder, previous))
                for previous in PREVIOUS_NS]
        blocks = pool.submit(block_runs, env, folder)
        jobs += [pool.submit(run, folder, f"stretch_{interval}", stretch_deck(env, folder, interval))
                 for interval in INTERVALS]
        for job in jobs:
            job.result()
        return blocks.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main():
    began = time.monotonic()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    prepare(folder, CELLS_USED)

    parameters, extra = simulate(env, folder)
    memory = memory_term(folder, vdd)
    parameters["memory"] = memory * 1e-3

    runs_file = folder / "block_runs.txt"
    runs_file.write_text(f"corner = {env['SIGNOFF_CORNER']}\n"
                         + "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    model = gavrel_model.read_block_runs(runs_file)

    intervals, durations, t_armed, t_gap = transistor_run(folder, vdd)
    settings = dict(t_armed=t_armed, t_gap=t_gap)
    factor = (durations[1] - durations[0]) / (intervals[1] - intervals[0])
    model_factor = gavrel_model.stretch_factor(model, intervals[0], intervals[1], **settings)
    model_durations = [gavrel_model.t_out(model, interval, **settings) for interval in intervals]

    for interval, duration, modelled in zip(intervals, durations, model_durations):
        print(f"interval {interval * 1e9:.4f} ns: discharge to trip {duration * 1e9:.3f} ns, model {modelled * 1e9:.3f} ns")
    for name, value in {**extra, **parameters}.items():
        print(f"block run {name}: {value:.6g}")

    # DC currents against the fit
    dc_start, corrections, corrected = dc_factor(model, extra, intervals, settings)
    print(f"stretch factor from DC currents: I_hi / I_lo = {extra['i_hi'] * 1e6:.4f} / {extra['i_lo'] * 1e6:.5f} uA"
          f" = {dc_start:.4f}")
    labels = {"conductance": "output conductance", "leakage": "comparator leakage",
              "sharing": "charge sharing at switching", "settling": "sink settling", "drift": "trip level drift",
              "edges": "edge charges"}
    for name, value in corrections.items():
        print(f"  {labels[name]:<28s} {value:+.4f} %")
    print(f"  corrected                    {corrected:.4f}, fitted {model_factor:.4f}, transistors {factor:.4f}")
    print(f"dc_factor = {dc_start:.5f}")
    for name, value in corrections.items():
        print(f"dc_{name}_pct = {value:.4f}")
    print(f"dc_corrected_factor = {corrected:.5f}")
    print(f"dc_fit_gap_pct = {100 * (model_factor - dc_start) / dc_start:.4f}")
    print(f"dc_error_pct = {100 * (dc_start - factor) / factor:.4f}")

    print(f"transistor_factor = {factor:.5f}")
    print(f"model_factor = {model_factor:.5f}")
    print(f"factor_error_pct = {100 * abs(model_factor - factor) / factor:.4f}")
    print(f"model_offset_ns = {1e9 * (model_durations[0] - model_factor * intervals[0]):.4f}")
    print(f"transistor_offset_ns = {1e9 * (durations[0] - factor * intervals[0]):.4f}")
    print(f"memory_ps_per_ns = {memory:.4f}")

    # Armed time after which leakage moves a 15 ns conversion by half an LSB
    drift = (gavrel_model.input_offset(model, 15e-9, t_armed=HOLD_PROBE) -
             gavrel_model.input_offset(model, 15e-9, t_armed=t_armed)) / (HOLD_PROBE - t_armed)
    print(f"model_hold_us = {1e6 * HALF_LSB / abs(drift):.3f}")
    print(f"model bench wall time {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, MeasureError, ModelError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
