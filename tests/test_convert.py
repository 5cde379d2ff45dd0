import numpy as np
import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError
from test_benchpost_timing import VDD, digital, write_waves

# SW of the convert bench: channel A's hits on the rising edges, channel B's on the falling
RISES = (1105.05e-9, 2100.1e-9, 3095.15e-9)
FALLS = (1205.15e-9, 2604.8e-9, 3995.05e-9)
STOP = 5.1e-6
CLOCK = [(5.1e-9 + 10e-9 * k, 10.1e-9 + 10e-9 * k) for k in range(round(STOP / 10e-9) - 1)]
EDGES = np.array([rise for rise, _ in CLOCK])


def write_channel(folder, channel, hits, factor=40.0, offset=-6.4e-9, shift=0.0, valid_after=None):
    """One channel's run: CHARGE from the hit to its second clock edge, TRIP after factor * T plus
    the offset and shift, the code of that trip, VALID at the edge after it and READY 970 ns
    after the charge end."""
    charges, discharges, trips, valid, ready, held = [], [], [], [], [], []
    codes = []
    for hit in hits:
        end = EDGES[EDGES > hit][1]
        interval = end - hit
        trip = end + factor * interval + offset + shift
        code = int(np.floor((trip - end) / 10e-9)) + 1
        valid_at = end + (code + 1) * 10e-9 if valid_after is None else hit + valid_after
        charges.append((hit + 0.5e-9, end))
        discharges.append((end, trip))
        trips.append((trip, end + 960e-9))
        valid.append((valid_at, valid_at + 20e-9))
        ready.append((end + 970e-9, end + 990e-9))
        held.append((valid_at - 5e-9, valid_at + 40e-9))
        codes.append(code)
    bits = [digital(*[span for span, code in zip(held, codes) if code >> bit & 1]) for bit in range(7)]
    sw = digital(*zip(RISES, FALLS))
    write_waves(folder / f"convert_{channel}.txt", STOP, sw, digital(*CLOCK), digital(*charges),
                digital(*discharges), digital(*valid), digital(*ready), digital(), *bits, digital(*trips),
                step=5e-9)
    return codes


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_convert_reads_both_channels_on_their_own_edges(run):
    codes_a = write_channel(run, "a", RISES)
    codes_b = write_channel(run, "b", FALLS)
    figures = benchpost.convert(run)
    assert [figures[f"code_a{number}"] for number in range(1, 4)] == codes_a
    assert [figures[f"code_b{number}"] for number in range(1, 4)] == codes_b
    assert figures["span_error_lsb"] < 1.0
    assert figures["channel_offset_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["charge_error_ps"] == pytest.approx(500.0, abs=1.0)


@pytest.mark.parametrize("shift_a, shift_b, expected_ps", [(0.0, 2e-9, 50.0), (2e-9, 0.0, -50.0)])
def test_channel_offset_is_b_against_a_in_input_ps(run, shift_a, shift_b, expected_ps):
    write_channel(run, "a", RISES, shift=shift_a)
    write_channel(run, "b", FALLS, shift=shift_b)
    figures = benchpost.convert(run)
    assert figures["channel_offset_ps"] == pytest.approx(expected_ps, abs=1.0)
    assert figures["channel_offset_lsb"] == pytest.approx(expected_ps / 250.0, abs=0.01)


@pytest.mark.parametrize("slow", ["a", "b"])
def test_valid_time_is_the_worst_channel(run, slow):
    for channel, hits in (("a", RISES), ("b", FALLS)):
        write_channel(run, channel, hits, valid_after=880e-9 if channel == slow else 850e-9)
    figures = benchpost.convert(run)
    assert figures["valid_ns"] == pytest.approx(880.0, abs=0.01)


@pytest.mark.parametrize("wrong", ["a", "b"])
def test_span_error_is_the_worst_channel(run, wrong):
    # A stretch factor of 41 widens one channel's span by one code.
    for channel, hits in (("a", RISES), ("b", FALLS)):
        write_channel(run, channel, hits, factor=41.0 if channel == wrong else 40.0)
    figures = benchpost.convert(run)
    assert figures["span_error_lsb"] == figures[f"span_error_{wrong}_lsb"]
    assert figures[f"span_error_{wrong}_lsb"] > figures[f"span_error_{'b' if wrong == 'a' else 'a'}_lsb"]


def test_a_wrong_code_fails(run):
    write_channel(run, "a", RISES)
    write_channel(run, "b", FALLS, factor=44.0)
    with pytest.raises(MeasureError, match="channel B lies"):
        benchpost.convert(run)


def test_channels_swapped_on_their_edges_fail(run):
    write_channel(run, "a", FALLS)
    write_channel(run, "b", RISES)
    with pytest.raises(MeasureError, match="raised no CHARGE"):
        benchpost.convert(run)


@pytest.mark.parametrize("damage, message", [("missing", "no waveform"), ("garbled", "not a numeric wrdata file")])
def test_convert_without_a_readable_channel_fails(run, damage, message):
    write_channel(run, "a", RISES)
    write_channel(run, "b", FALLS)
    path = run / "convert_b.txt"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e", "x", 50))
    with pytest.raises(MeasureError, match=message):
        benchpost.convert(run)
