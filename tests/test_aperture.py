import importlib.util
from pathlib import Path

import pytest

from gavrel.measure import MeasureError

spec = importlib.util.spec_from_file_location("aperture_bench", Path(__file__).parent.parent / "benches" / "aperture.py")
aperture_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(aperture_bench)

TABLE = """Routed delays of the front end.

| From | To | typical tt_025C_1v80 (ps) | slow ss_n40C_1v60 (ps) | fast ff_100C_1v95 (ps) |
|---|---|---:|---:|---:|
| clk | channel_a CHARGE fall | 1206 | 2445 | 792 |

| Channel | typical (ps) | slow (ps) | fast (ps) |
|---|---:|---:|---:|
| B less A | -187 | -565 | -91 |
| B less A (LSB) | -0.75 | -2.26 | -0.36 |
"""


def test_channel_offsets_are_read_per_corner(tmp_path):
    path = tmp_path / "delays.txt"
    path.write_text(TABLE)
    assert aperture_bench.channel_offsets(path) == {"tt_025C_1v80": -0.75, "ss_n40C_1v60": -2.26,
                                                    "ff_100C_1v95": -0.36}


@pytest.mark.parametrize("text, message", [
    (None, "no "),
    (TABLE.replace("| B less A (LSB) | -0.75 | -2.26 | -0.36 |\n", ""), "no single"),
    (TABLE.replace("-2.26 | -0.36 |", "-2.26 |"), "2 offsets for 3 corners"),
    (TABLE.replace("-2.26", "n/a"), "unreadable"),
])
def test_channel_offsets_without_a_readable_table_fail(tmp_path, text, message):
    path = tmp_path / "delays.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        aperture_bench.channel_offsets(path)


@pytest.mark.parametrize("offsets, listed, wrong", [
    ({"tt": 0.2, "ss": -0.1}, set(), 0),
    ({"tt": 0.2, "ss": -0.3}, set(), 1),
    ({"tt": -0.3, "ss": 0.2}, set(), 1),
    ({"tt": 0.2, "ss": -0.3}, {"channel_offset_ss"}, 0),
    ({"tt": 0.2, "ss": -0.1}, {"channel_offset_ss"}, 1),
])
def test_offsets_past_the_limit_fail_unless_listed(offsets, listed, wrong, capsys):
    assert aperture_bench.judge_offsets(offsets, listed) == wrong
