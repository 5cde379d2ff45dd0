import numpy as np
import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError

VDD = 1.8
RAMP = 100e-9
NETS = benchpost.STARTUP_NETS


def operating_point(index):
    return 0.5 + 0.1 * index


def write_run(folder, settle_at, end_offset=None):
    """A start-up run: VDD ramps in 100 ns, and each net decays onto its operating point,
    crossing into the 2 mV band at the time settle_at gives for it."""
    time = np.linspace(0.0, 150e-6, 3001)
    columns = [time, np.minimum(time / RAMP, 1.0) * VDD]
    for index, net in enumerate(NETS):
        target = operating_point(index)
        # 50 mV at the end of the ramp, falling exponentially to 2 mV at settle_at
        tau = (settle_at[net] - RAMP) / np.log(50e-3 / 2e-3)
        wave = target - 50e-3 * np.exp(-np.clip(time - RAMP, 0.0, None) / tau)
        if end_offset and net in end_offset:
            wave = wave + end_offset[net]
        columns.append(wave)
    data = np.column_stack([column for values in columns[1:] for column in (time, values)])
    np.savetxt(folder / "startup.txt", data)
    row = np.column_stack([[VDD, operating_point(index)] for index in range(len(NETS))]).T.reshape(1, -1)
    np.savetxt(folder / "startup_op.txt", row)


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_slowest_net_sets_the_wait(run):
    settle_at = {net: 20e-6 for net in NETS}
    settle_at["vbnc_b"] = 55e-6
    write_run(run, settle_at)
    figures = benchpost.startup(run)
    assert figures["settle_us"] == pytest.approx(55.0 - 0.1, abs=0.1)
    assert figures["vbp_a_settle_us"] == pytest.approx(20.0 - 0.1, abs=0.1)


def test_net_that_never_settles_fails(run):
    write_run(run, {net: 20e-6 for net in NETS}, end_offset={"vbp_a": 5e-3})
    with pytest.raises(MeasureError, match="VBP_A ends"):
        benchpost.startup(run)


def test_missing_operating_point_fails(run):
    write_run(run, {net: 20e-6 for net in NETS})
    (run / "startup_op.txt").unlink()
    with pytest.raises(MeasureError, match="no startup_op.txt"):
        benchpost.startup(run)


def test_operating_point_of_the_wrong_width_fails(run):
    write_run(run, {net: 20e-6 for net in NETS})
    (run / "startup_op.txt").write_text("1.8 0.5 1.8 0.6\n")
    with pytest.raises(MeasureError, match="one value for each"):
        benchpost.startup(run)
