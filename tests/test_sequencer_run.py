import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sequencer_run", ROOT / "benches" / "sequencer" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

MARKER = "sequencer bench complete"


def log(*lines):
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("count", [0, 7, 1204])
def test_known_count(count):
    text = log("mismatch at 5000 ps (cycle 1) in lead 0: pa_en expected 1, got 0",
               f"failures = {count}", MARKER, "bench.sv:600: $finish called at 1000 (1ps)")
    assert run.read_figure(text, "failures", MARKER) == count


def test_other_figure_is_not_taken():
    text = log("unknown_outputs = 3", "failures = 5", MARKER)
    assert run.read_figure(text, "failures", MARKER) == 5
    assert run.read_figure(log("failures = 5", "unknown_outputs = 3", MARKER), "unknown_outputs", MARKER) == 3


def test_missing_line():
    with pytest.raises(run.BenchError, match="no failures line"):
        run.read_figure(log("mismatch at 5000 ps", MARKER), "failures", MARKER)


@pytest.mark.parametrize("line", ["failures = three", "failures = -1", "failures = 2.5",
                                  "failures=2", "failures = 2 of 9", " failures = 2"])
def test_garbled_line(line):
    with pytest.raises(run.BenchError):
        run.read_figure(log(line, MARKER), "failures", MARKER)


def test_two_lines():
    with pytest.raises(run.BenchError, match="2 failures lines"):
        run.read_figure(log("failures = 0", "failures = 0", MARKER), "failures", MARKER)


def test_unfinished_bench():
    with pytest.raises(run.BenchError, match="did not run to its end"):
        run.read_figure(log("failures = 0", "sequencer bench did not finish in 1000000 cycles"), "failures", MARKER)


def test_figure_after_completion():
    with pytest.raises(run.BenchError, match="after the completion line"):
        run.read_figure(log(MARKER, "failures = 0"), "failures", MARKER)


def test_simulator_that_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "IVERILOG", "false")
    with pytest.raises(run.BenchError, match="did not compile"):
        run.simulate(tmp_path, "bench.sv", "failures", MARKER)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "IVERILOG", str(tmp_path / "no_such_iverilog"))
    with pytest.raises(run.BenchError, match="could not start"):
        run.simulate(tmp_path, "bench.sv", "failures", MARKER)


def test_run_that_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "IVERILOG", "true")
    monkeypatch.setattr(run, "VVP", "false")
    with pytest.raises(run.BenchError, match="exit code 1"):
        run.simulate(tmp_path, "bench.sv", "failures", MARKER)
