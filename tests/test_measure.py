import numpy as np
import pytest

from gavrel import measure
from gavrel.measure import MeasureError


def write_wrdata(path, time, *columns):
    rows = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, rows)


# Edges

def test_rising_and_falling_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(time, values, 0.9, 1) == pytest.approx([1.5e-9])
    assert measure.crossings(time, values, 0.9, -1) == pytest.approx([3.5e-9])


def test_crossing_level_matters():
    time = np.array([0.0, 1.0]) * 1e-9
    values = np.array([0.0, 2.0])
    assert measure.crossings(time, values, 0.5, 1) == pytest.approx([0.25e-9])


def test_crossings_need_a_direction():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, 0)


def test_first_after_picks_the_next_edge():
    assert measure.first_after([1.0, 5.0, 9.0], 4.0) == 5.0
    with pytest.raises(MeasureError):
        measure.first_after([1.0, 2.0], 4.0)


# Waveform files

def test_waveform_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "w.txt", time, time * 2, time * 3)
    waves = measure.read_waveform(tmp_path / "w.txt", ["a", "b"])
    assert waves["a"] == pytest.approx(time * 2)
    assert waves["b"] == pytest.approx(time * 3)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        measure.read_waveform(tmp_path / "absent.txt", ["a"])


def test_garbled_waveform_raises(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError, match="not a numeric"):
        measure.read_waveform(tmp_path / "w.txt", ["a"])


def test_waveform_with_wrong_columns_raises(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "w.txt", time, time)
    with pytest.raises(MeasureError, match="columns"):
        measure.read_waveform(tmp_path / "w.txt", ["a", "b"])


def test_empty_waveform_raises(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(MeasureError):
        measure.read_waveform(tmp_path / "w.txt", ["a"])


def test_waveform_with_nan_raises(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        measure.read_waveform(tmp_path / "w.txt", ["a"])


# Stretch factor, INL and offset

INTERVALS = np.arange(10, 21) * 1e-9


def test_known_ramp_gives_factor_and_offset():
    durations = 40.0 * INTERVALS + 30e-9
    factor, intercept, residuals = measure.stretch_fit(INTERVALS, durations)
    assert factor == pytest.approx(40.0, rel=1e-9)
    assert intercept == pytest.approx(30e-9, rel=1e-9)
    assert np.max(np.abs(residuals)) < 1e-15
    assert measure.offset_input_ps(INTERVALS, durations) == pytest.approx(750.0, rel=1e-9)


def test_factor_of_two_is_seen():
    durations = 80.0 * INTERVALS
    assert measure.stretch_fit(INTERVALS, durations)[0] == pytest.approx(80.0)


def test_swapped_edges_give_a_negative_offset():
    durations = 40.0 * INTERVALS - 30e-9
    assert measure.offset_input_ps(INTERVALS, durations) == pytest.approx(-750.0)


def test_inl_is_input_referred():
    durations = 40.0 * INTERVALS
    bowed = durations + 4e-9 * ((INTERVALS - 15e-9) / 5e-9) ** 2
    inl = measure.inl_input_ps(INTERVALS, bowed)
    # A parabola of 4 ns peak over the span leaves residuals near 2.2 ns, 55 ps at the input.
    assert 45 < inl < 65
    assert measure.inl_input_ps(INTERVALS, durations) < 1e-3


def test_fit_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.stretch_fit([10e-9], [400e-9])
    with pytest.raises(MeasureError):
        measure.stretch_fit([10e-9, 10e-9], [400e-9, 401e-9])
    with pytest.raises(MeasureError):
        measure.stretch_fit([10e-9, 20e-9], [400e-9, float("nan")])


# Codes

def test_span_error_counts_against_four_codes_per_ns():
    intervals = np.array([10.05, 10.3, 15.0, 19.95]) * 1e-9
    codes = [40, 41, 60, 80]
    assert measure.span_error_lsb(intervals, codes) == pytest.approx(0.4)


def test_span_error_is_the_same_in_either_order():
    intervals = [19.95e-9, 10.05e-9]
    assert measure.span_error_lsb(intervals, [78, 40]) == pytest.approx(measure.span_error_lsb(intervals[::-1], [40, 78]))
    assert measure.span_error_lsb(intervals, [78, 40]) == pytest.approx(1.6)


def test_span_error_sees_a_factor_of_two():
    assert measure.span_error_lsb([10e-9, 20e-9], [40, 120]) == pytest.approx(40.0)


def test_code_error_ignores_a_common_offset():
    intervals = np.array([10.05, 10.3, 15.0, 19.95]) * 1e-9
    assert measure.code_error_lsb(intervals, [42, 44, 62, 82]) == pytest.approx(0.5)
    assert measure.code_error_lsb(intervals, [52, 54, 72, 92]) == pytest.approx(0.5)


def test_code_error_is_the_same_in_either_order():
    intervals = [10.05e-9, 15e-9, 19.95e-9]
    codes = [42, 65, 82]
    assert measure.code_error_lsb(intervals, codes) == pytest.approx(measure.code_error_lsb(intervals[::-1], codes[::-1]))
    assert measure.code_error_lsb(intervals, codes) == pytest.approx(1.6)


def test_code_error_sees_a_factor_of_two_and_a_swapped_code():
    assert measure.code_error_lsb([10e-9, 20e-9], [40, 120]) == pytest.approx(20.0)
    assert measure.code_error_lsb([10e-9, 20e-9], [80, 40]) == pytest.approx(40.0)


def test_code_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.code_error_lsb([10e-9], [40])
    with pytest.raises(MeasureError):
        measure.code_error_lsb([10e-9, 20e-9], [40])
    with pytest.raises(MeasureError):
        measure.code_error_lsb([10e-9, 20e-9], [40, float("nan")])


# Conversion memory

def test_memory_term_is_input_referred_per_ns():
    # 2.9304 ns shorter after 19.95 ns than after 10.05 ns is -7.4 ps per ns
    assert measure.memory_ps_per_ns([10.05e-9, 19.95e-9], [600e-9, 597.0696e-9]) == pytest.approx(-7.4, rel=1e-6)
    assert measure.memory_ps_per_ns([10.05e-9, 19.95e-9], [600e-9, 602.9304e-9]) == pytest.approx(7.4, rel=1e-6)


def test_memory_term_is_the_same_in_either_order():
    forward = measure.memory_ps_per_ns([10e-9, 20e-9], [600e-9, 599e-9])
    backward = measure.memory_ps_per_ns([20e-9, 10e-9], [599e-9, 600e-9])
    assert forward == backward == pytest.approx(-2.5)


@pytest.mark.parametrize("previous, durations", [
    ([10e-9, 10e-9], [600e-9, 599e-9]),
    ([10e-9], [600e-9]),
    ([10e-9, 20e-9, 15e-9], [600e-9, 599e-9, 599.5e-9]),
    ([10e-9, 20e-9], [600e-9, float("nan")]),
])
def test_memory_term_rejects_bad_input(previous, durations):
    with pytest.raises(MeasureError):
        measure.memory_ps_per_ns(previous, durations)


def test_code_from_bits_is_lsb_first():
    assert measure.code_from_bits([1.8, 0, 0, 0, 0, 0, 1.8], 0.9) == 65
    assert measure.code_from_bits([0, 1.8, 0, 0, 0, 0, 0], 0.9) == 2


# Worst case

def test_worst_of_a_max_limit_is_the_largest_in_either_order():
    assert measure.worst([860.0, 875.0], "max") == 875.0
    assert measure.worst([875.0, 860.0], "max") == 875.0


def test_worst_of_a_min_limit_is_the_smallest_in_either_order():
    assert measure.worst([39.5, 40.3], "min") == 39.5
    assert measure.worst([40.3, 39.5], "min") == 39.5


def test_worst_rejects_missing_values():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "most")
