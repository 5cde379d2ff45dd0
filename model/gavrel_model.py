"""Behavioural model of the Gavrel time stretcher, from block-run parameters to codes."""

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np


class ModelError(Exception):
    """A parameter set, a block-run file or a conversion that the model cannot evaluate."""


# Control
CLOCK_PERIOD = 10e-9
IGNORE_EDGES = 4
TIMEOUT_COUNT = 88
OVERFLOW_CODE = 127

# Input range, conversion settings and crossing search
T_MIN, T_MAX = 10e-9, 20e-9
T_ARMED, T_GAP = 20e-9, 0.0
CROSSING_LIMIT = 2e-6
BISECTIONS = 52

# Memory: the block run refers its shift to the input through the nominal factor, and a
# previous interval of T_REFERENCE leaves a conversion where the other terms put it.
NOMINAL_FACTOR = 40.0
T_REFERENCE = 15e-9

POSITIVE = {"c_ramp", "i_charge", "i_discharge", "comparator_delay"}
NON_NEGATIVE = {"g_charge", "g_discharge", "jitter_comparator", "jitter_ktc", "jitter_source"}


@dataclass(frozen=True)
class Parameters:
    """Block-run parameters in SI units.

    memory is the input-referred shift of a conversion per second of the previous interval,
    so -7.4e-3 is -7.4 ps per ns.
    """

    c_ramp: float
    i_charge: float
    g_charge: float
    i_discharge: float
    g_discharge: float
    i_leak: float
    q_charge: float
    q_discharge: float
    drift_trip: float
    comparator_delay: float
    jitter_comparator: float
    jitter_ktc: float
    jitter_source: float
    memory: float
    corner: str = "ideal"

    def __post_init__(self):
        for name in BLOCK_RUN_NAMES:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not a finite number")
            if name in POSITIVE and value <= 0:
                raise ModelError(f"{name} = {value:g} must be above zero")
            if name in NON_NEGATIVE and value < 0:
                raise ModelError(f"{name} = {value:g} must not be negative")


BLOCK_RUN_NAMES = tuple(field.name for field in fields(Parameters) if field.name != "corner")


def ideal(**values):
    """60 uA into 4 pF, 1.5 uA out and a 10 ns comparator, with nothing else unless given."""
    base = dict(c_ramp=4e-12, i_charge=60e-6, g_charge=0.0, i_discharge=1.5e-6, g_discharge=0.0,
                i_leak=0.0, q_charge=0.0, q_discharge=0.0, drift_trip=0.0, comparator_delay=10e-9,
                jitter_comparator=0.0, jitter_ktc=0.0, jitter_source=0.0, memory=0.0)
    base.update(values)
    return Parameters(**base)


# Block-run file

LINE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_block_runs(path):
    """Parameters from a file of 'name = value' lines, with an optional 'corner = NAME' first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read block-run file {path}: {error}") from None

    corner, values, first = path.stem, {}, True
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        where = f"{path} line {number}"
        match = LINE.fullmatch(text)
        if not match:
            raise ModelError(f"{where}: not a 'name = value' line: {text!r}")
        name, value = match.groups()
        if name == "corner" and first:
            corner, first = value, False
            continue
        first = False
        if name not in BLOCK_RUN_NAMES:
            raise ModelError(f"{where}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{where}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{where}: {name} = {value!r} is not a number") from None

    missing = [name for name in BLOCK_RUN_NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    try:
        return Parameters(corner=corner, **values)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# Ramp

def relax(x0, drive, conductance, time, c):
    """Solution of c dx/dt = drive - conductance x from x0.

    x(t) = x_inf + (x0 - x_inf) exp(-t / tau), with tau = c / g and x_inf = drive / g,
    written with expm1 to keep its precision for small g. With g = 0 it is x0 + drive t / c.
    """
    if conductance == 0:
        return x0 + drive * time / c
    return x0 - (drive - conductance * x0) / conductance * np.expm1(-conductance * time / c)


def ramp_at_discharge(p, T, t_armed=T_ARMED, t_gap=T_GAP):
    """Ramp x above V0 just after the discharge starts, for a charge interval T.

    x = -i_leak t_armed / c at the hit, then c dx/dt = i_charge - i_leak - g_charge x for T.
    The charge edges add q_charge / c, the gap takes i_leak t_gap / c away and the discharge
    start adds q_discharge / c.
    """
    if t_armed < 0 or t_gap < 0:
        raise ModelError(f"t_armed = {t_armed:g} s and t_gap = {t_gap:g} s must not be negative")
    c = p.c_ramp
    x = -p.i_leak * t_armed / c
    x = relax(x, p.i_charge - p.i_leak, p.g_charge, np.asarray(T, float), c)
    x = x + p.q_charge / c
    x = x - p.i_leak * t_gap / c
    return x + p.q_discharge / c


def crossing_time(p, T, t_armed=T_ARMED, t_gap=T_GAP):
    """Time from the discharge start to the ramp meeting the trip level.

    The discharge follows c dx/dt = -(i_discharge + i_leak + g_discharge x), and the trip
    level is drift_trip times the time since AZ_INV opened. With no drift the crossing of
    x = 0 is t = (c / g) ln(1 + g x1 / I), or c x1 / I with g = 0, where I = i_discharge + i_leak.
    A ramp that starts below the trip level crosses at once (t = 0).
    """
    c, g, sink = p.c_ramp, p.g_discharge, p.i_discharge + p.i_leak
    x1 = ramp_at_discharge(p, T, t_armed, t_gap)

    if p.drift_trip == 0:
        if sink <= 0:
            raise ModelError(f"{p.corner}: the ramp never falls, i_discharge + i_leak = {sink:g} A")
        start = np.maximum(x1, 0.0)
        time = c * start / sink if g == 0 else c / g * np.log1p(g * start / sink)
    else:
        # Bisect on ramp minus trip level, which falls through the crossing.
        opened = t_armed + np.asarray(T, float) + t_gap

        def above(t):
            return relax(x1, -sink, g, t, c) - p.drift_trip * (opened + t)

        if np.any(above(np.full_like(x1, CROSSING_LIMIT)) > 0):
            raise _never_crosses(p)
        low, high = np.zeros_like(x1), np.full_like(x1, CROSSING_LIMIT)
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            falling = above(middle) > 0
            low, high = np.where(falling, middle, low), np.where(falling, high, middle)
        time = high

    if np.any(time > CROSSING_LIMIT):
        raise _never_crosses(p)
    return time


def _never_crosses(p):
    return ModelError(f"{p.corner}: the ramp never crosses the trip level within {CROSSING_LIMIT * 1e6:g} us")


def t_out(p, T, t_armed=T_ARMED, t_gap=T_GAP, t_previous=T_REFERENCE):
    """Discharge start to TRIP: the stretched interval compared with the transistors."""
    shift = NOMINAL_FACTOR * p.memory * (np.asarray(t_previous, float) - T_REFERENCE)
    return _plain(crossing_time(p, T, t_armed, t_gap) + p.comparator_delay + shift)


# Figures

def stretch_factor(p, t1=T_MIN, t2=T_MAX, **settings):
    if t1 == t2:
        raise ModelError("a stretch factor needs two intervals that differ")
    return float((t_out(p, t2, **settings) - t_out(p, t1, **settings)) / (t2 - t1))


def input_offset(p, T, **settings):
    """(t_out(T) - SF T) / SF, with SF over the whole input range."""
    factor = stretch_factor(p, **settings)
    return (t_out(p, T, **settings) - factor * np.asarray(T, float)) / factor


def input_jitter(p):
    return math.sqrt(p.jitter_comparator ** 2 + p.jitter_ktc ** 2 + p.jitter_source ** 2)


def output_jitter(p, **settings):
    return stretch_factor(p, **settings) * input_jitter(p)


# Quantisation

def edge_count(p, T, noise_draw=0.0, t_armed=T_ARMED, t_gap=T_GAP, t_previous=T_REFERENCE):
    """Count m of the first clock edge after TRIP, with edge 0 ending the charge.

    noise_draw is a standard normal draw, scaled by the output jitter.
    """
    settings = dict(t_armed=t_armed, t_gap=t_gap)
    trip = (t_gap + t_out(p, T, t_previous=t_previous, **settings)
            + np.asarray(noise_draw, float) * output_jitter(p, **settings))
    return np.floor(trip / CLOCK_PERIOD).astype(int) + 1


def _plain(value):
    return value.item() if np.ndim(value) == 0 else value


def _outside(count):
    return (count < IGNORE_EDGES) | (count > TIMEOUT_COUNT)


def code(p, T, noise_draw=0.0, **settings):
    """(code, overflow) of a conversion. Counts outside IGNORE_EDGES to TIMEOUT_COUNT overflow."""
    count = edge_count(p, T, noise_draw, **settings)
    overflow = _outside(count)
    return _plain(np.where(overflow, OVERFLOW_CODE, count)), _plain(overflow)


def hit_to_valid(p, T, noise_draw=0.0, **settings):
    """Hit to the clock edge that sets VALID, one edge after the count is taken."""
    count = edge_count(p, T, noise_draw, **settings)
    last = np.where(_outside(count), TIMEOUT_COUNT, count)
    return _plain(np.asarray(T, float) + (last + 1) * CLOCK_PERIOD)
