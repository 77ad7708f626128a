"""Tests of the bench runner: how an ngspice run is judged and when a long transient runs
again at the fallback settings. ngspice is replaced by a small script on PATH that prints
given lines and exits with a given status."""
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import testbench as tb  # noqa: E402


def fake_ngspice(tmp_path, monkeypatch, stdout, stderr, status):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      f"cat <<'EOF'\n{stdout}\nEOF\n"
                      f"cat >&2 <<'EOF'\n{stderr}\nEOF\n"
                      f"exit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return {"dir": folder}


def test_results_are_read(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, "result code0_v 1.19\nresult t_done 1.8879e-06", "", 0)
    assert tb.run(env, "deck", ["* deck"]) == {"code0_v": 1.19, "t_done": 1.8879e-06}
    assert (env["dir"] / "deck.sp").read_text().endswith(".end\n")


def test_timestep_stop_is_named_before_the_exit_status(tmp_path, monkeypatch):
    stderr = ("doAnalyses: TRAN:  Timestep too small; time = 8.65718e-07, timestep = 1.25e-21\n"
              "Error: measure  t_done  when(WHEN) : out of interval")
    env = fake_ngspice(tmp_path, monkeypatch, "result t_release1 8.13e-07", stderr, 1)
    with pytest.raises(tb.TimestepError, match="Timestep too small"):
        tb.run(env, "deck", ["* deck"])


def test_exit_status_alone_is_not_a_timestep_stop(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, "", "Error: measure  t_done  when(WHEN) : out of interval", 1)
    with pytest.raises(tb.BenchError, match="exited 1") as caught:
        tb.run(env, "deck", ["* deck"])
    assert not isinstance(caught.value, tb.TimestepError)


def test_failed_measure_fails_without_a_timestep_stop(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, " meas tran t_done when v(done)=0.6 rise=1 failed!", "", 0)
    with pytest.raises(tb.BenchError, match="failed!") as caught:
        tb.run(env, "deck", ["* deck"])
    assert not isinstance(caught.value, tb.TimestepError)


def test_garbled_result_fails(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, "result code0_v 1.1.9", "", 0)
    with pytest.raises(tb.BenchError, match="code0_v"):
        tb.run(env, "deck", ["* deck"])


def build(settings):
    return ["* deck", *tb.transient_control(settings), tb.transient_line(settings, 2e-6)]


def test_fallback_after_a_timestep_stop(monkeypatch):
    calls = []

    def run(env, name, lines):
        calls.append((name, lines))
        if len(calls) == 1:
            raise tb.TimestepError("calibration.sp: Timestep too small")
        return {"t_done": 1.9e-6}

    monkeypatch.setattr(tb, "run", run)
    values, fallbacks = tb.run_transient({}, "calibration", build)
    assert (values, fallbacks) == ({"t_done": 1.9e-6}, 1)
    (first_name, first), (second_name, second) = calls
    assert first_name == "calibration" and second_name == "calibration_fallback"
    assert not any(line.startswith("option") for line in first + second)
    assert "tran 0.1n 2e-06 0 0.5n" in first
    assert "tran 0.1n 2e-06 0 0.25n" in second


def test_no_fallback_when_the_first_run_passes(monkeypatch):
    calls = []
    monkeypatch.setattr(tb, "run", lambda env, name, lines: calls.append(name) or {"t_done": 1.9e-6})
    assert tb.run_transient({}, "tone", build) == ({"t_done": 1.9e-6}, 0)
    assert calls == ["tone"]


def test_other_failures_are_not_run_again(monkeypatch):
    calls = []

    def run(env, name, lines):
        calls.append(name)
        raise tb.BenchError("calibration.sp: meas failed")

    monkeypatch.setattr(tb, "run", run)
    with pytest.raises(tb.BenchError, match="meas failed"):
        tb.run_transient({}, "calibration", build)
    assert calls == ["calibration"]


def test_a_second_timestep_stop_fails(monkeypatch):
    def run(env, name, lines):
        raise tb.TimestepError(f"{name}.sp: Timestep too small")

    monkeypatch.setattr(tb, "run", run)
    with pytest.raises(tb.TimestepError, match="calibration_fallback"):
        tb.run_transient({}, "calibration", build)


def test_response_falls_back_to_stepping_before_the_transient_operating_point(monkeypatch):
    calls = []

    def run(env, name, lines):
        calls.append((name, lines))
        if len(calls) == 1:
            raise tb.TimestepError("ac32.sp: Error: Transient op failed, timestep too small")
        return {"iref_v": 0.341294, "ac_points": 641}

    monkeypatch.setattr(tb, "run", run)
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    values, fallbacks = tb.run_ac(env, 32)
    assert (values["ac_points"], fallbacks) == (641, 1)
    (first_name, first), (second_name, second) = calls
    assert (first_name, second_name) == ("ac32", "ac32_fallback")
    assert "optran 0 0 0 5n 2u 0" in first and "optran 1 1 1 1n 2u 0" not in first
    assert "optran 1 1 1 1n 2u 0" in second
    # one ac, no op before it: the operating point is read from the plot that ac keeps
    for lines in (first, second):
        assert lines.count("ac dec 400 2meg 80meg") == 1 and "op" not in lines
        assert "echo result iref_v $&op1.v(iref)" in lines
        assert lines.index(".option klu keepopinfo") < lines.index(".control")
