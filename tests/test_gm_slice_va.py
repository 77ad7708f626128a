"""Known answers of the Verilog-A slice in ngspice: one slice between ideal sources, no kit
models. build/va/gm_slice.osdi comes from make model, which make test runs first."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "va" / "gm_slice.osdi"
OMEGA = 2 * math.pi * 15e6

PARAMETERS = "gm=50u g3=2m tau=1n ro=2meg cin=30f cout=70f"


def run(tmp_path, body, control):
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing: run make model")
    deck = tmp_path / "slice.sp"
    deck.write_text("\n".join([
        "verilog-a slice between ideal sources",
        ".model gmva gm_slice_va vcm=0.32",
        *body,
        ".control",
        f"pre_osdi {OSDI}",
        *control,
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {key: float(value) for key, value in re.findall(r"(?m)^result (\w+) (\S+)\s*$", done.stdout)}
    assert values, done.stdout + done.stderr
    return values


def held_slice(input_ac, output_ac):
    # inputs about 0.32 V, outputs held at ac by 1 F and left to the common-mode hold at dc
    return [
        f"vin inp cm dc 0 ac {input_ac}",
        "ein inn cm cm inp 1",
        "vcm cm 0 0.32",
        f"nslice inp inn op on gmva {PARAMETERS}",
        f"vop dp 0 dc 0 ac {output_ac}",
        "cop dp op 1",
        f"von dn 0 dc 0 ac {output_ac} 180",
        "con dn on 1",
        "ldc op on 1k",
    ]


def test_transconductance_and_its_pole(tmp_path):
    values = run(tmp_path, held_slice(0.5, 0), [
        "ac lin 1 15meg 15meg",
        "let y21 = i(vop) - i(von)",
        "let gm = mag(y21)",
        "let phase = 180 / pi * cph(y21)",
        "let cin = imag(-i(vin) / v(inp)) / (2 * pi * 15meg)",
        "echo result gm $&gm",
        "echo result phase $&phase",
        "echo result cin $&cin",
    ])
    lag = math.atan(OMEGA * 1e-9)
    assert values["gm"] == pytest.approx(50e-6 * math.cos(lag), rel=1e-6)
    assert values["phase"] == pytest.approx(-math.degrees(lag), abs=1e-4)
    assert values["cin"] == pytest.approx(30e-15, rel=1e-6)


def test_output_resistance_capacitance_and_common_mode(tmp_path):
    values = run(tmp_path, held_slice(0, 0.5), [
        "ac lin 1 15meg 15meg",
        "let y22 = -i(vop) / v(op)",
        "let cout = imag(y22) / (2 * pi * 15meg)",
        "let ro = 2 / real(y22)",
        "echo result cout $&cout",
        "echo result ro $&ro",
    ])
    assert values["cout"] == pytest.approx(70e-15, rel=1e-6)
    assert values["ro"] == pytest.approx(2e6, rel=1e-3)


@pytest.mark.parametrize("vin", [0.05, -0.1])
def test_large_signal_current_and_common_mode_hold(tmp_path, vin):
    # the outputs sit on 0.32 V sources through sense sources: half the differential
    # current leaves each side, and the common-mode hold carries none of it
    values = run(tmp_path, [
        f"vin inp cm dc {vin / 2}",
        "ein inn cm cm inp 1",
        "vcm cm 0 0.32",
        f"nslice inp inn sp sn gmva {PARAMETERS}",
        "vsp sp hold 0",
        "vsn sn hold 0",
        "vhold hold 0 0.32",
    ], [
        "op",
        "let idiff = i(vsp) - i(vsn)",
        "let icommon = i(vsp) + i(vsn)",
        "echo result idiff $&idiff",
        "echo result icommon $&icommon",
    ])
    assert values["idiff"] == pytest.approx(50e-6 * vin - 2e-3 * vin**3, rel=1e-6)
    assert abs(values["icommon"]) < 1e-12
