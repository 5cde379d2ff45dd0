import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# Summary line

def test_summary_is_read():
    text = "FAIL sweep, hit at 1.000 ns: code 42, expected 41\nlogic_summary checks=120 failures=1\n"
    assert logic.parse_summary(text) == (120, 1)


def test_missing_summary_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.parse_summary("case sweep: 120 checks, 0 failures\n")


def test_two_summaries_are_an_error():
    with pytest.raises(logic.BenchError):
        logic.parse_summary("logic_summary checks=10 failures=0\nlogic_summary checks=10 failures=0\n")


@pytest.mark.parametrize("line", [
    "logic_summary checks=120 failures=",
    "logic_summary checks=120",
    "logic_summary failures=0 checks=120",
    "logic_summary checks=-1 failures=0",
])
def test_garbled_summary_is_an_error(line):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(line + "\n")


def test_a_bench_that_checked_nothing_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.parse_summary("logic_summary checks=0 failures=0\n")


# A run that did not report

def test_failed_run_prints_no_count(monkeypatch, tmp_path, capsys):
    def broken(command, log):
        raise logic.BenchError("iverilog exited with 1")

    monkeypatch.setattr(logic, "run", broken)
    assert logic.main([str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_summary_prints_no_count(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "run", lambda command, log: "FAIL sweep, hit at 1.000 ns: code 42, expected 41\n")
    assert logic.main([str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out
