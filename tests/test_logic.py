import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def case(name):
    return (CASES / f"logic_{name}.txt").read_text()


# summaries

def test_clean_bench_reads_zero():
    assert logic.bench_failures(case("bench_pass")) == 0


def test_bench_failures_are_counted():
    assert logic.bench_failures(case("bench_two")) == 2
    assert logic.bench_failures(case("bench_five")) == 5


def test_clean_reset_reads_zero():
    assert logic.reset_unknowns(case("reset_pass")) == 0


def test_reset_unknowns_are_counted():
    assert logic.reset_unknowns(case("reset_two")) == 2
    assert logic.reset_unknowns(case("reset_five")) == 5


@pytest.mark.parametrize("bench, reset, failures, unknowns", [
    ("bench_two", "reset_five", 2, 5),
    ("bench_five", "reset_two", 5, 2),
])
def test_figures_keep_their_names(bench, reset, failures, unknowns):
    assert logic.figures(case(bench), case(reset)) == {"failures": failures, "reset_unknowns": unknowns}


def test_summaries_are_not_interchangeable():
    with pytest.raises(logic.LogicError, match="cal_logic_tb printed no summary"):
        logic.bench_failures(case("reset_pass"))
    with pytest.raises(logic.LogicError, match="cal_logic_reset_tb printed no summary"):
        logic.reset_unknowns(case("bench_pass"))


# logs that must fail

@pytest.mark.parametrize("name, message", [
    ("bench_no_summary", "no summary"),
    ("bench_garbled", "garbled"),
    ("bench_twice", "2 summary lines"),
    ("bench_unlisted", "counts 3 but lists 1 FAIL"),
    ("bench_nothing_checked", "checked nothing"),
])
def test_bad_bench_log_fails(name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.bench_failures(case(name))


def test_garbled_reset_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.reset_unknowns(case("reset_garbled"))


def test_empty_log_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.bench_failures("")
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.reset_unknowns("")


# the whole bench, with Icarus replaced by scripts that print the cases

def stand_in(folder, name, body):
    script = folder / name
    script.write_text(f"#!{sys.executable}\nimport sys\nfrom pathlib import Path\n{body}")
    script.chmod(0o755)


def tools(tmp_path, monkeypatch, bench, reset, compile_status=0, run_status=0):
    folder = tmp_path / "tools"
    folder.mkdir()
    stand_in(folder, "iverilog",
             f"Path(sys.argv[sys.argv.index('-o') + 1]).write_text('')\nsys.exit({compile_status})\n")
    stand_in(folder, "vvp",
             f"image = sys.argv[-1]\n"
             f"text = {case(reset)!r} if image.endswith('reset_tb.vvp') else {case(bench)!r}\n"
             f"print(text, end='')\nsys.exit({run_status})\n")
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


@pytest.mark.parametrize("bench, reset, failures, unknowns", [
    ("bench_two", "reset_five", 2, 5),
    ("bench_five", "reset_two", 5, 2),
])
def test_bench_prints_both_figures(tmp_path, monkeypatch, capsys, bench, reset, failures, unknowns):
    tools(tmp_path, monkeypatch, bench, reset)
    logic.main()
    printed = capsys.readouterr().out.splitlines()
    assert f"failures = {failures}" in printed
    assert f"reset_unknowns = {unknowns}" in printed
    assert (tmp_path / "run" / "cal_logic_tb.log").read_text() == case(bench)


def test_missing_tool_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(logic.LogicError, match="missing tool: iverilog, vvp"):
        logic.main()


def test_missing_tool_exits_non_zero(tmp_path):
    (tmp_path / "empty").mkdir()
    environment = {"PATH": str(tmp_path / "empty"), "SIGNOFF_DIR": str(tmp_path / "run")}
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                         capture_output=True, text=True)
    assert ran.returncode == 1
    assert "missing tool" in ran.stderr
    assert "failures =" not in ran.stdout


def test_compile_error_fails(tmp_path, monkeypatch):
    tools(tmp_path, monkeypatch, "bench_pass", "reset_pass", compile_status=1)
    with pytest.raises(logic.LogicError, match="iverilog exited 1"):
        logic.main()


def test_simulator_error_fails(tmp_path, monkeypatch):
    tools(tmp_path, monkeypatch, "bench_pass", "reset_pass", run_status=2)
    with pytest.raises(logic.LogicError, match="vvp exited 2"):
        logic.main()


def test_truncated_log_fails(tmp_path, monkeypatch):
    tools(tmp_path, monkeypatch, "bench_no_summary", "reset_pass")
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.main()
