import re
from pathlib import Path

import numpy as np

import measure
import testbench as tb

DECK = tb.ROOT / "benches" / "gm.sp"
CODES = (63, 0)
CASCODE_MODEL = "sg13_lv_nmos"
SWEEP = "ac dec 20 10 10g"

# loops broken at a cascode gate: the instance in gm.sp, its cell and the cascode
LOOPS = {
    "booster_p": ("xdut", "gm_slice", "XMKP"),
    "booster_n": ("xdut", "gm_slice", "XMKN"),
    "bias": ("xbias", "bias", "XMBC"),
}


def nets(loop):
    """The top-level nets of a broken loop: the amplifier's output and the cascode gate."""
    return f"{loop}_out", f"{loop}_gate"


def subcircuit(netlist, cell):
    """The lines of the one definition of cell, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    blocks = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if len(blocks) != 1:
        raise tb.BenchError(f"the netlist holds {len(blocks)} definitions of {cell}, not one")
    return blocks[0].splitlines()


def opened(netlist, cell, devices):
    """A copy of cell, named cell_open, in which the gate of each device is a net of its own.
    The net that drove the gate and the new gate net come out as two more ports for each device."""
    lines = subcircuit(netlist, cell)
    ports = lines[0].split()[2:]
    known = {net.lower() for line in lines[1:-1] for net in line.split()[1:]} | {port.lower() for port in ports}
    extra = []
    for device in devices:
        found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
        if len(found) != 1:
            raise tb.BenchError(f"{cell} holds {len(found)} device lines {device}, not one")
        index = found[0]
        fields = lines[index].split()
        if len(fields) < 6 or fields[5].lower() != CASCODE_MODEL:
            raise tb.BenchError(f"{cell}: {device} is not an {CASCODE_MODEL} device line: {lines[index]}")
        gate = fields[2]
        gate_net = f"{gate}_cascode"
        drivers = [line for number, line in enumerate(lines[1:-1], start=1)
                   if number != index and gate.lower() in line.lower().split()[1:]]
        if not drivers:
            raise tb.BenchError(f"{cell}: nothing but {device} is on its gate net {gate}")
        if gate.lower() in (port.lower() for port in ports):
            raise tb.BenchError(f"{cell}: the gate net {gate} of {device} is a port")
        if gate_net.lower() in known:
            raise tb.BenchError(f"{cell}: the net {gate_net} is taken")
        fields[2] = gate_net
        lines[index] = " ".join(fields)
        extra += [gate, gate_net]
    lines[0] = " ".join([".subckt", f"{cell}_open", *ports, *extra])
    lines[-1] = f".ends {cell}_open"
    return "\n".join(lines)


def deck_text():
    """gm.sp with its includes made absolute, so that it runs in the run folder."""
    text = DECK.read_text()

    def absolute(match):
        path = Path(match[2])
        return f"{match[1]}{path if path.is_absolute() else DECK.parent / path}"

    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def gain_deck(env):
    title, *body = deck_text().rstrip().splitlines()
    if body[-1].strip().lower() == ".end":
        body.pop()
    return [title, f".include {env['header']}", f".include {env['netlist']}", *body]


def circuit(text):
    """The deck's circuit: the lines between the title and the control section."""
    lines = text.splitlines()[1:]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise tb.BenchError(f"{DECK.name} has {len(starts)} control sections, not one")
    return lines[:starts[0]]


def open_instances(lines):
    """The circuit with each instance that holds a loop replaced by the cell's open copy."""
    result = list(lines)
    for instance, cell in dict.fromkeys((instance, cell) for instance, cell, _ in LOOPS.values()):
        found = [index for index, line in enumerate(result)
                 if re.fullmatch(rf"(?i){instance}\s.*\s{cell}\s*", line)]
        if len(found) != 1:
            raise tb.BenchError(f"{DECK.name} has {len(found)} lines '{instance} ... {cell}', not one")
        extra = [net for loop, (owner, _, _) in LOOPS.items() if owner == instance for net in nets(loop)]
        result[found[0]] = " ".join(result[found[0]].split()[:-1] + extra + [f"{cell}_open"])
    return result


def open_cells(netlist):
    cells = dict.fromkeys(cell for _, cell, _ in LOOPS.values())
    return "\n\n".join(opened(netlist, cell, [device for _, owner, device in LOOPS.values() if owner == cell])
                       for cell in cells) + "\n"


def ac_sources(lines):
    """The independent sources of a circuit that carry an ac value."""
    return [line.split()[0] for line in lines if re.match(r"(?i)[vi]\S*\s.*\sac\b", line)]


def loop_deck(env, cells_file):
    circuit_lines = open_instances(circuit(deck_text()))
    lines = [
        "gm slice and bias cell, loop gain of the gain boosters and the bias cell's cascode loop by tian's method",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {cells_file}",
        *circuit_lines,
        "",
        "* probes at the cascode gates, their ac set by the case measured",
    ]
    for loop in LOOPS:
        out, gate = nets(loop)
        lines += [f"vloop_{loop} {out} {gate} dc 0 ac 0", f"iloop_{loop} 0 {out} dc 0 ac 0"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        lines += ["", f"alterparam code={code}", "reset"]
        lines += [f"alter {source} acmag = 0" for source in ac_sources(circuit_lines)]
        for loop in LOOPS:
            out, _ = nets(loop)
            for injection, source in (("voltage", f"vloop_{loop}"), ("current", f"iloop_{loop}")):
                lines += [
                    f"alter {source} acmag = 1",
                    SWEEP,
                    f"alter {source} acmag = 0",
                    f"let vx = v({out})",
                    f"let ix = i(vloop_{loop})",
                    f"wrdata {loop}_{code}_{injection}.dat vx ix",
                ]
    lines += ["echo result loops_done 1", "rusage time", ".endc"]
    return lines


def printed(path):
    """The figures that a deck printed as 'name = number'."""
    values = {}
    for name, value in re.findall(r"(?m)^([a-z]\w*) = (\S+)\s*$", Path(path).read_text(errors="replace")):
        try:
            values[name] = float(value)
        except ValueError:
            raise tb.BenchError(f"{path}: {name} is '{value}'") from None
    return values


def margin(env, loop, code):
    voltage, current = (measure.read_table(env["dir"] / f"{loop}_{code}_{injection}.dat", ["frequency", "vx", "ix"])
                        for injection in ("voltage", "current"))
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise tb.BenchError(f"{loop} at code {code}: the two sweeps differ in frequency")
    ratio = measure.tian_return_ratio((voltage["vx"], voltage["ix"]), (current["vx"], current["ix"]))
    try:
        return measure.loop_margin(voltage["frequency"], ratio)
    except ValueError as error:
        raise tb.BenchError(f"{loop} at code {code}: {error}") from None


def main():
    env = tb.environment()

    # gain, gm and headroom from the plain deck
    tb.run(env, "gain", gain_deck(env))
    figures = printed(env["dir"] / "gain.log")
    tb.need(figures, ["gain_db", "gain63_db", "gain0_db", "gain63_trough_db", "gain0_trough_db"], "gain")

    # open copies from the netlist under test
    cells_file = env["dir"] / "open_cells.spice"
    cells_file.write_text(open_cells(Path(env["netlist"]).read_text()))

    # loops
    values = tb.run(env, "loops", loop_deck(env, cells_file))
    tb.need(values, ["loops_done"], "loops")
    worst = None
    for code in CODES:
        for loop in LOOPS:
            found = margin(env, loop, code)
            figures[f"pm_{loop}_code{code}_deg"] = found.pm_deg
            figures[f"ugf_{loop}_code{code}_mhz"] = found.ugf_hz / 1e6
            figures[f"loop_gain_{loop}_code{code}_db"] = found.dc_gain_db
            worst = found.pm_deg if worst is None else min(worst, found.pm_deg)
    figures["feedback_pm_deg"] = worst

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    tb.guarded(main)
