import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gm  # noqa: E402
import testbench as tb  # noqa: E402

CELL = """* cell
.subckt amp vdd vss in out bias
XMK out g s vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMS s bias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMA g s
+ vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends amp
"""


def test_opened_renames_the_gate_alone():
    text = gm.opened(CELL, "amp", ["XMK"])
    lines = [line.split() for line in text.splitlines()]
    assert lines[0] == ".subckt amp_open vdd vss in out bias g g_cascode".split()
    assert lines[1] == "XMK out g_cascode s vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1".split()
    assert lines[-1] == ".ends amp_open".split()
    # the amplifier still drives g, and nothing else moved
    assert "XMS s bias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1".split() in lines
    assert "XMA g s vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1".split() in lines


@pytest.mark.parametrize("netlist, device, message", [
    (CELL, "XMX", "0 device lines"),
    (CELL + CELL, "XMK", "2 definitions"),
    (CELL.replace("XMK out g s vss sg13_lv_nmos", "XMK out g s vss sg13_lv_pmos"), "XMK", "not an sg13_lv_nmos"),
    (CELL.replace("XMA g s", "XMA h s"), "XMK", "nothing but XMK"),
    (CELL.replace("in out bias", "in out bias g"), "XMK", "is a port"),
    (CELL.replace("XMS s bias", "XMS g_cascode bias"), "XMK", "is taken"),
])
def test_opened_refuses(netlist, device, message):
    with pytest.raises(tb.BenchError, match=message):
        gm.opened(netlist, "amp", [device])


def test_open_cells_from_the_built_netlists():
    # signoff hands the cells over with xschem's **.subckt and **.ends lines uncommented
    netlist = "\n".join(re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", (ROOT / "build" / "xschem" / f"{cell}.spice").read_text())
                        for cell in ("gm_slice", "bias"))
    text = gm.open_cells(netlist)
    assert ".subckt gm_slice_open vdd vss inp inn outp outn vbp vbpc vbnc vbn vcmc gp gp_cascode gn gn_cascode" in text
    assert ".subckt bias_open vdd vss idac vbp vbpc vbn vbnc gyc gyc_cascode" in text
    assert re.search(r"(?m)^XMKP outp gp_cascode fp ", text)
    assert re.search(r"(?m)^XMKN outn gn_cascode fn ", text)
    assert re.search(r"(?m)^XMBC vbn gyc_cascode zn ", text)


def test_loop_circuit_from_the_deck():
    lines = gm.open_instances(gm.circuit(gm.deck_text()))
    assert ("xdut vdd_dut 0 inp inn outp outn vbp vbpc vbnc vbn vcmc booster_p_out booster_p_gate "
            "booster_n_out booster_n_gate gm_slice_open") in lines
    assert "xbias vdd 0 idac vbp vbpc vbn vbnc bias_out bias_gate bias_open" in lines
    assert sum(line.endswith(" gm_slice") for line in lines) == 3
    assert gm.ac_sources(lines) == ["vin"]


def test_loop_circuit_needs_the_instance():
    lines = [line for line in gm.circuit(gm.deck_text()) if not line.startswith("xbias ")]
    with pytest.raises(tb.BenchError, match="xbias"):
        gm.open_instances(lines)
