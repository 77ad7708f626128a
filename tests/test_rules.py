import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules"
sys.path.insert(0, str(RULES))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import latchup  # noqa: E402
import rule_cases  # noqa: E402
import wide_spacing  # noqa: E402

LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SCRIPTS = [RULES / "latchup.py", RULES / "wide_spacing.py"]


def run(script, gds, *options, env=None):
    command = [sys.executable, str(script), str(gds), "core", "--layers", str(LAYER_TABLE), *options]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def rules_hit(messages):
    return sorted({message.split(":")[0] for message in messages})


# LU.b

@pytest.mark.parametrize("where", ["left", "right", "diagonal", "strip"])
@pytest.mark.parametrize("distance, expected", [(19.9, []), (20.1, ["LU.b"])])
def test_latchup_limit(tmp_path, where, distance, expected):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, distance, where)
    messages, _ = latchup.check(gds, "core", LAYER_TABLE)
    assert rules_hit(messages) == expected


def test_latchup_nplus_inside_nwell_is_exempt(tmp_path):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 30, "left", nwell=True)
    messages, summary = latchup.check(gds, "core", LAYER_TABLE)
    assert messages == []
    assert "N+Activ areas in p-well 0," in summary


def test_latchup_reports_only_the_far_portion(tmp_path):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 25, "strip")
    messages, _ = latchup.check(gds, "core", LAYER_TABLE)
    assert messages == ["LU.b: N+Activ at (19.000, 0.000) to (24.000, 2.000) um is more than 20 um "
                        "from a pSD-PWell tie"]


def test_latchup_command_prints_place_and_fails(tmp_path):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 20.1, "right")
    result = run(RULES / "latchup.py", gds)
    assert result.returncode == 1
    assert "N+Activ at (0.000, 0.000) to (0.100, 2.000) um" in result.stdout


# wide-line spacing: rule, layer, narrow width, then each limit as (pass side, fail side)

GROUPS = [
    ("M1.e", "Metal1", 0.2, (0.23, 0.21), (0.29, 0.31), (0.9, 1.1)),
    ("M1.f", "Metal1", 0.2, (0.61, 0.59), (9.9, 10.1), (9.9, 10.1)),
    ("TM2.bR", "TopMetal2", 2.0, (5.1, 4.9), (4.9, 5.1), (49, 51)),
]
for number in range(2, 6):
    GROUPS += [
        (f"M{number}.e", f"Metal{number}", 0.2, (0.25, 0.23), (0.38, 0.4), (0.9, 1.1)),
        (f"M{number}.f", f"Metal{number}", 0.2, (0.61, 0.59), (9.9, 10.1), (9.9, 10.1)),
    ]
LIMITS = {"M1.e": (0.22, 0.3, 1.0), "M1.f": (0.6, 10, 10), "TM2.bR": (5, 5, 50)}
LIMITS.update({f"M{number}.e": (0.24, 0.39, 1.0) for number in range(2, 6)})
LIMITS.update({f"M{number}.f": (0.6, 10, 10) for number in range(2, 6)})


def spacing_cases():
    cases = []
    for rule, layer, narrow, space, width, run in GROUPS:
        cases.append(pytest.param(rule, layer, narrow, space[1], width[1], run[1], [rule], id=f"{rule}-fail"))
        cases.append(pytest.param(rule, layer, narrow, space[0], width[1], run[1], [], id=f"{rule}-space"))
        cases.append(pytest.param(rule, layer, narrow, space[1], width[0], run[1], [], id=f"{rule}-width"))
        cases.append(pytest.param(rule, layer, narrow, space[1], width[1], run[0], [], id=f"{rule}-run"))
        limit_space, limit_width, limit_run = LIMITS[rule]
        cases.append(pytest.param(rule, layer, narrow, limit_space, width[1], run[1], [], id=f"{rule}-at-space"))
        cases.append(pytest.param(rule, layer, narrow, space[1], limit_width, run[1], [], id=f"{rule}-at-width"))
        cases.append(pytest.param(rule, layer, narrow, space[1], width[1], limit_run, [], id=f"{rule}-at-run"))
    return cases


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide-first", "narrow-first"])
@pytest.mark.parametrize("rule, layer, narrow, space, width, run, expected", spacing_cases())
def test_wide_spacing_limits(tmp_path, rule, layer, narrow, space, width, run, expected, wide_first):
    gds = tmp_path / "case.gds"
    rule_cases.spacing(gds, layer, narrow, width, space, run, wide_first)
    messages, _ = wide_spacing.check(gds, "core", LAYER_TABLE)
    assert rules_hit(messages) == expected


def test_wide_spacing_reports_space_and_place(tmp_path):
    gds = tmp_path / "case.gds"
    rule_cases.spacing(gds, "Metal3", 0.2, 0.4, 0.23, 1.1)
    result = run(RULES / "wide_spacing.py", gds)
    assert result.returncode == 1
    assert "M3.e: Metal3 space 0.230 um at (0.515, 1.550) um" in result.stdout


def test_two_wide_lines_both_wide(tmp_path):
    gds = tmp_path / "case.gds"
    rule_cases.spacing(gds, "Metal2", 0.5, 0.5, 0.23, 2)
    messages, _ = wide_spacing.check(gds, "core", LAYER_TABLE)
    assert rules_hit(messages) == ["M2.e"]


# inputs that must fail

def broken_inputs(tmp_path):
    cases = {"missing": tmp_path / "missing.gds", "zero-byte": tmp_path / "zero.gds"}
    cases["zero-byte"].write_bytes(b"")
    for name, writer in (("empty", rule_cases.empty), ("garbled", rule_cases.garbled),
                         ("truncated", rule_cases.truncated)):
        cases[name] = tmp_path / f"{name}.gds"
        writer(cases[name])
    return cases


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
@pytest.mark.parametrize("case", ["missing", "zero-byte", "empty", "garbled", "truncated"])
def test_broken_gds_fails(tmp_path, script, case):
    result = run(script, broken_inputs(tmp_path)[case])
    assert result.returncode == 2
    assert result.stdout.startswith("error:")


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_missing_top_cell_fails(tmp_path, script):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 19.9)
    command = [sys.executable, str(script), str(gds), "filter", "--layers", str(LAYER_TABLE)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert "has no cell filter" in result.stdout


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_layer_missing_from_the_table_fails(tmp_path, script):
    table = tmp_path / "table.lyp"
    text = LAYER_TABLE.read_text()
    text = text.replace("<name>Activ.drawing</name>", "<name>Activ.other</name>")
    text = text.replace("<name>Metal3.drawing</name>", "<name>Metal3.other</name>")
    table.write_text(text)
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 19.9)
    result = run(script, gds, "--layers", str(table))
    assert result.returncode == 2
    assert "has no" in result.stdout


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_garbled_layer_table_fails(tmp_path, script):
    table = tmp_path / "table.lyp"
    table.write_text(LAYER_TABLE.read_text()[:5000])
    gds = tmp_path / "case.gds"
    rule_cases.spacing(gds, "Metal1", 0.2, 0.31, 0.23, 1.1)
    result = run(script, gds, "--layers", str(table))
    assert result.returncode == 2
    assert "cannot read the layer table" in result.stdout


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_layer_pair_garbled_fails(tmp_path, script):
    table = tmp_path / "table.lyp"
    table.write_text(LAYER_TABLE.read_text().replace("<source>8/0</source>", "<source>Metal1</source>")
                     .replace("<source>1/0</source>", "<source>one</source>"))
    gds = tmp_path / "case.gds"
    rule_cases.spacing(gds, "Metal1", 0.2, 0.31, 0.23, 1.1)
    result = run(script, gds, "--layers", str(table))
    assert result.returncode == 2
    assert "no layer/datatype pair" in result.stdout


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_no_kit_fails(tmp_path, script):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 19.9)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(script), str(gds), "core"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stdout


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_wrong_kit_fails(tmp_path, script):
    gds = tmp_path / "case.gds"
    rule_cases.latchup(gds, 19.9)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(script), str(gds), "core"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 2
    assert "cannot read the layer table" in result.stdout


def test_each_check_needs_its_own_layers(tmp_path):
    metal_only, activ_only = tmp_path / "metal.gds", tmp_path / "activ.gds"
    rule_cases.spacing(metal_only, "Metal1", 0.2, 0.31, 0.23, 1.1)
    rule_cases.latchup(activ_only, 19.9)
    assert run(RULES / "latchup.py", metal_only).returncode == 2
    assert run(RULES / "wide_spacing.py", activ_only).returncode == 2


def test_lone_wide_shape_is_clean(tmp_path):
    gds = tmp_path / "case.gds"
    layout, cell = rule_cases.new_layout()
    for box in ((0, 0, 12, 12), (0, 0, 40, 0.5), (0, 0, 0.5, 40)):
        rule_cases.draw(layout, cell, rule_cases.METALS["Metal4"], *box)
    layout.write(str(gds))
    messages, _ = wide_spacing.check(gds, "core", LAYER_TABLE)
    assert messages == []
