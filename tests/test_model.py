from pathlib import Path

import numpy as np
import pytest

from model import density
from model.gavrel_model import (ModelError, code, hit_to_valid, ideal, input_offset, output_jitter,
                                read_block_runs, stretch_factor, t_out)

CASES = Path(__file__).parent / "cases" / "model"
# 4 T / ns lands halfway between 0.1 LSB steps, never on a code edge
GRID = 10e-9 + (np.arange(400) + 0.5) * 25e-12


# Ideal conversion

def test_ideal_factor_is_forty():
    assert stretch_factor(ideal()) == pytest.approx(40.0, rel=1e-9)
    assert stretch_factor(ideal(), 12e-9, 13e-9) == pytest.approx(40.0, rel=1e-9)


@pytest.mark.parametrize("delay, gap, constant", [(10e-9, 0.0, 2.0), (7.4e-9, 2e-9, 1.94)])
def test_ideal_codes_follow_four_per_ns(delay, gap, constant):
    codes, overflow = code(ideal(comparator_delay=delay), GRID, t_gap=gap)
    assert not overflow.any()
    assert np.array_equal(codes, np.floor(4 * GRID * 1e9 + constant).astype(int))


def test_ideal_density_is_flat_within_the_record():
    p = ideal()
    codes = density.draw_codes(p, 1_000_000, seed=1)
    _, counts, dnl, inl = density.code_density(codes, *density.inner_codes(p))
    bound = 1 / np.sqrt(counts.mean())
    assert counts.size == 39
    assert np.sqrt(np.mean(dnl ** 2)) < 1.5 * bound
    assert np.max(np.abs(dnl)) < 4 * bound
    assert abs(inl[-1]) < 1e-9


# Known answers

def test_charge_conductance_lowers_the_factor_to_first_order():
    g = 2.67e-6
    expected = 40 * g * (10e-9 + 20e-9) / (2 * 4e-12)
    assert 40 - stretch_factor(ideal(g_charge=g)) == pytest.approx(expected, rel=0.05)


def test_discharge_conductance_lowers_the_factor_to_first_order():
    g = 67e-9
    expected = 40 * g * 60e-6 * (10e-9 + 20e-9) / (2 * 1.5e-6 * 4e-12)
    assert 40 - stretch_factor(ideal(g_discharge=g)) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("leak", [15e-9, -15e-9])
def test_leakage_moves_the_factor_its_own_way(leak):
    factor = stretch_factor(ideal(i_leak=leak))
    assert factor == pytest.approx((60e-6 - leak) / (1.5e-6 + leak), rel=1e-9)
    assert (factor < 40) == (leak > 0)
    # A longer wait before the hit or before the discharge leaves the ramp lower by i_leak dt / c
    p = ideal(i_leak=leak)
    for wait in (dict(t_armed=120e-9), dict(t_armed=20e-9, t_gap=100e-9)):
        moved = t_out(p, 15e-9, **wait) - t_out(p, 15e-9)
        assert moved == pytest.approx(-leak * 100e-9 / (1.5e-6 + leak), rel=1e-6)


@pytest.mark.parametrize("name", ["q_charge", "q_discharge"])
def test_edge_charge_moves_the_offset_only(name):
    charge = 10e-15
    moved = input_offset(ideal(**{name: charge}), 15e-9) - input_offset(ideal(), 15e-9)
    assert moved == pytest.approx(charge / 1.5e-6 / 40, rel=1e-6)
    assert stretch_factor(ideal(**{name: charge})) == pytest.approx(40.0, rel=1e-9)


def test_drifting_trip_matches_the_straight_line_crossing():
    drift, T = 2000.0, 15e-9
    p = ideal(drift_trip=drift)
    x1, slope = 60e-6 * T / 4e-12, 1.5e-6 / 4e-12
    crossing = (x1 - drift * (20e-9 + T)) / (slope + drift)
    assert t_out(p, T) == pytest.approx(crossing + 10e-9, rel=1e-9)


def test_a_rising_ramp_never_crosses():
    with pytest.raises(ModelError, match="never"):
        t_out(ideal(i_leak=-2e-6), 15e-9)
    with pytest.raises(ModelError, match="never"):
        t_out(ideal(i_leak=-2e-6, drift_trip=1.0), 15e-9)


# Memory

@pytest.mark.parametrize("memory", [-7.4e-3, 7.4e-3])
def test_memory_shifts_by_its_term_per_ns_of_the_previous_interval(memory):
    p = ideal(memory=memory)
    for previous in (10e-9, 20e-9):
        shift = (t_out(p, 15e-9, t_previous=previous) - t_out(p, 15e-9)) / 40
        assert shift == pytest.approx(memory * (previous - 15e-9), rel=1e-6)
    assert t_out(p, 15e-9) == pytest.approx(t_out(ideal(), 15e-9), rel=1e-12)
    assert stretch_factor(p, t_previous=10e-9) == pytest.approx(40.0, rel=1e-9)


def test_memory_moves_the_code_the_way_of_its_sign():
    # 50 ps per ns and 5 ns of previous interval move the input by one LSB
    assert code(ideal(memory=50e-3), 15.1e-9, t_previous=20e-9) == (63, False)
    assert code(ideal(memory=50e-3), 15.1e-9, t_previous=10e-9) == (61, False)
    assert code(ideal(memory=-50e-3), 15.1e-9, t_previous=20e-9) == (61, False)


def test_density_follows_the_previous_interval():
    p, hits = ideal(memory=-50e-3), 1_000_000
    intervals, _ = density.draw_sequence(hits, seed=3)
    codes = density.draw_codes(p, hits, seed=3)
    residual = codes - 4 * intervals[1:] * 1e9
    slope = np.polyfit(intervals[:-1] * 1e9, residual, 1)[0]
    assert slope == pytest.approx(-0.2, abs=0.01)
    assert abs(np.polyfit(intervals[2:] * 1e9, residual[:-1], 1)[0]) < 0.01

    _, counts, dnl, _ = density.code_density(codes, *density.inner_codes(p))
    assert counts.size == 37
    assert np.max(np.abs(dnl)) < 4 / np.sqrt(counts.mean())


# Control latency

def test_valid_follows_the_count_by_one_edge():
    assert code(ideal(), 15.1e-9) == (62, False)
    assert hit_to_valid(ideal(), 15.1e-9) == pytest.approx(15.1e-9 + 630e-9)


def test_counts_outside_the_window_overflow():
    assert code(ideal(), 21.625e-9) == (88, False)
    assert code(ideal(), 21.875e-9) == (127, True)
    assert code(ideal(i_discharge=1.3e-6), 20e-9) == (127, True)
    assert code(ideal(), 0.5e-9) == (4, False)
    assert code(ideal(), 0.2e-9) == (127, True)
    assert hit_to_valid(ideal(), 21.875e-9) == pytest.approx(21.875e-9 + 890e-9)


def test_jitter_adds_in_quadrature_and_scales_by_the_factor():
    p = ideal(jitter_comparator=30e-12, jitter_ktc=40e-12, jitter_source=120e-12)
    assert output_jitter(p) == pytest.approx(40 * 130e-12, rel=1e-9)
    assert code(p, 15.2e-9) == (62, False)
    assert code(p, 15.2e-9, 1.0) == (63, False)
    assert code(p, 15.2e-9, -2.0) == (61, False)


# Block-run files

def test_good_file_is_read():
    p = read_block_runs(CASES / "good.txt")
    assert p.corner == "tt_27C_1v80"
    assert p.c_ramp == 4.12e-12 and p.q_discharge == -3e-15 and p.memory == -0.4e-3
    assert 39.2 < stretch_factor(p) < 40.8


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing i_discharge"),
    ("negative.txt", "c_ramp"),
    ("nonfinite.txt", "q_charge"),
    ("garbled.txt", r"garbled.txt line 9: .*i_leak"),
    ("duplicate.txt", "g_charge is given twice"),
    ("unknown.txt", "i_bias"),
    ("absent.txt", "cannot read"),
    ("no_memory.txt", "missing memory"),
    ("memory_unit.txt", r"line 17: memory = '-0.4ps/ns' is not a number"),
])
def test_broken_file_raises(name, message):
    with pytest.raises(ModelError, match=message):
        read_block_runs(CASES / name)


@pytest.mark.parametrize("values, name", [
    ({"i_discharge": -1.5e-6}, "i_discharge"),
    ({"g_charge": -1e-9}, "g_charge"),
    ({"comparator_delay": 0.0}, "comparator_delay"),
    ({"jitter_ktc": float("inf")}, "jitter_ktc"),
    ({"memory": float("nan")}, "memory"),
])
def test_wrong_value_raises(values, name):
    with pytest.raises(ModelError, match=name):
        ideal(**values)


# Worst values

@pytest.mark.parametrize("values, worst", [
    ([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5)])
def test_largest_magnitude_keeps_its_sign_in_either_order(values, worst):
    assert density.largest_magnitude(values) == worst


# Density command

def test_density_command_writes_each_corner(tmp_path, capsys):
    assert density.main(["--runs", str(CASES / "good.txt"), "--seed", "1", "--out", str(tmp_path)]) == 0
    table = np.loadtxt(tmp_path / "density_tt_27C_1v80.csv", delimiter=",", skiprows=1)
    assert table.shape[1] == 4 and table[:, 1].sum() > 0.9e6
    assert "density tt_27C_1v80: dnl_max = " in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled.txt", "absent.txt"])
def test_density_command_fails_on_a_bad_file(tmp_path, capsys, name):
    assert density.main(["--runs", str(CASES / name), "--out", str(tmp_path)]) == 1
    assert "density: error:" in capsys.readouterr().err


def test_density_command_refuses_a_short_record(tmp_path):
    with pytest.raises(SystemExit) as stop:
        density.main(["--runs", str(CASES / "good.txt"), "--hits", "999999", "--out", str(tmp_path)])
    assert stop.value.code != 0
