import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "cal_logic_cosim.so"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

VDD = 1.2
HALF = VDD / 2
PERIOD = 25e-9
TARGETS = [0, 1, 22, 41, 62, 63]
THERM = [f"t{i}" for i in range(7)]
BIN = [f"b{i}" for i in range(3)]
CODE = [f"c{i}" for i in range(6)]
COLUMNS = ["time", "clk", "rst_n", "cmp", "pre", "chop", "strobe", "sample", "done", "range_err"] + CODE + THERM + BIN


def start(target, outdir):
    command = ["ngspice", "-b", "-D", f"outdir={outdir}", "-D", f"code_target={target}", str(DECK)]
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, run make cosim"
    outdir = tmp_path_factory.mktemp("cosim")

    # two simulations at a time, one target each
    for pair in range(0, len(TARGETS), 2):
        processes = [start(target, outdir) for target in TARGETS[pair:pair + 2]]
        for process in processes:
            log, _ = process.communicate(timeout=120)
            assert process.returncode == 0, log
            assert "d_cosim failed" not in log, log
    return {target: measure.read_table(outdir / f"cosim_smoke_{target}", COLUMNS) for target in TARGETS}


def rising(time, signal):
    below = signal < HALF
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    return time[index] + (HALF - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def falling(time, signal):
    return rising(time, VDD - signal)


def level(run, name, when):
    return np.interp(when, run["time"], run[name]) > HALF


def code_at(run, when):
    return sum(int(level(run, name, when)) << bit for bit, name in enumerate(CODE))


def clock_after_release(run):
    release = rising(run["time"], run["rst_n"])
    assert len(release) == 1
    edges = rising(run["time"], run["clk"])
    return release[0], edges[edges > release[0]]


@pytest.mark.parametrize("target", TARGETS)
def test_final_code(runs, target):
    run = runs[target]
    end = run["time"][-1]
    assert code_at(run, end) == target
    for i, name in enumerate(THERM):
        assert level(run, name, end) == ((target >> 3) > i), name
    for i, name in enumerate(BIN):
        assert level(run, name, end) == bool((target >> i) & 1), name
    assert level(run, "done", end)
    assert level(run, "range_err", end) == (target in (0, 63))
    assert level(run, "pre", end)
    assert level(run, "sample", end)
    assert not level(run, "chop", end)
    assert not level(run, "strobe", end)


@pytest.mark.parametrize("target", TARGETS)
def test_done_after_52_cycles(runs, target):
    run = runs[target]
    _, edges = clock_after_release(run)
    done = rising(run["time"], run["done"])
    assert len(done) == 1
    assert edges[51] < done[0] < edges[51] + 1e-9
    assert not level(run, "done", edges[51] - 0.1e-9)
    range_err = rising(run["time"], run["range_err"])
    if target in (0, 63):
        assert len(range_err) == 1 and abs(range_err[0] - done[0]) < 0.1e-9
    else:
        assert len(range_err) == 0


def test_reset_state(runs):
    run = runs[22]
    release, _ = clock_after_release(run)
    when = release - 1e-9
    assert code_at(run, when) == 32
    assert [level(run, name, when) for name in THERM] == [True] * 4 + [False] * 3
    assert level(run, "pre", when)
    assert level(run, "sample", when)
    for name in ["chop", "strobe", "done", "range_err"] + BIN:
        assert not level(run, name, when), name


@pytest.mark.parametrize("bit", [0, 1])
def test_cycle_table(runs, bit):
    run = runs[22]
    _, edges = clock_after_release(run)
    falls = falling(run["time"], run["clk"])
    first = 4 + 8 * bit
    cycle = edges[first:first + 9]
    quarter = PERIOD / 4

    def during(p, name, late=False):
        return level(run, name, cycle[p] + (3 if late else 1) * quarter)

    assert [during(p, "pre") for p in range(8)] == [True] * 4 + [False] * 3 + [True]
    assert during(6, "pre", late=True)
    assert [during(p, "sample") for p in range(8)] == [True] * 2 + [False] * 5 + [True]
    assert during(6, "sample", late=True)
    assert [during(p, "chop") for p in range(8)] == [False] * 5 + [True] * 2 + [False]
    assert [during(p, "strobe") for p in range(8)] == [False] * 6 + [True] + [False]

    # transitions follow their clock edge within a nanosecond
    pre_fall = falling(run["time"], run["pre"])
    assert np.any((pre_fall > cycle[4]) & (pre_fall < cycle[4] + 1e-9))
    middle = falls[(falls > cycle[6]) & (falls < cycle[7])]
    assert len(middle) == 1
    pre_rise = rising(run["time"], run["pre"])
    assert np.any((pre_rise > middle[0]) & (pre_rise < middle[0] + 1e-9))
    sample_fall = falling(run["time"], run["sample"])
    assert np.any((sample_fall > cycle[2]) & (sample_fall < cycle[2] + 1e-9))
    sample_rise = rising(run["time"], run["sample"])
    assert np.any((sample_rise > middle[0]) & (sample_rise < middle[0] + 1e-9))

    # strobe is still high when the decision edge samples cmp
    assert level(run, "strobe", cycle[7])
    assert not level(run, "strobe", cycle[7] + 1e-9)

    # trial bit set at cycle 0, decided at cycle 7
    trial = 5 - bit
    before = code_at(run, cycle[7] - quarter)
    assert (before >> trial) & 1
    kept = not level(run, "cmp", cycle[7])
    assert ((code_at(run, cycle[7] + 2 * quarter) >> trial) & 1) == kept
    assert (code_at(run, cycle[8] + 2 * quarter) >> (trial - 1)) & 1


def test_bridge_levels_and_edges(runs):
    run = runs[63]
    done = run["done"]
    assert done.min() == pytest.approx(0.0, abs=1e-3)
    assert done.max() == pytest.approx(VDD, abs=1e-3)
    time = run["time"]
    start = time[np.argmax(done > 0.1 * VDD)]
    stop = time[np.argmax(done > 0.9 * VDD)]
    assert 40e-12 < stop - start < 120e-12
