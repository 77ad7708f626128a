import math
import re
from typing import NamedTuple

import numpy as np

import cal
import measure
import model_fit
import testbench as tb

OSDI = tb.ROOT / "build" / "va" / "gm_slice.osdi"
FILTER = tb.ROOT / "spice" / "filter.spice"
DAC_CODE = tb.ROOT / "benches" / "dac_code.inc"

CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
COMPARED_CODE = 32
FREQUENCY = 15e6
OMEGA = 2 * math.pi * FREQUENCY
RO_FREQUENCY = 1e6
VCM = 0.32
# the cubic is fitted over the node swing of a 300 mVpp input at 0 dB
G3_SPAN = 0.15
SWEEP_STEP = 0.005
PORT_LOAD = 10e-15


class Slice(NamedTuple):
    gm: float
    tau: float
    g3: float
    ro: float
    cin: float
    cout: float


class FilterModel(NamedTuple):
    lines: list
    node1: int
    node2: int
    names: list
    gm3: int
    gm4: int


class Fits(NamedTuple):
    gm: model_fit.CodeFit
    phase: model_fit.CodeFit
    g3: model_fit.CodeFit
    conductance: model_fit.CodeFit
    cin: model_fit.CodeFit
    cout: model_fit.CodeFit

    def at(self, code):
        return Slice(gm=self.gm(code), tau=model_fit.pole_tau(self.phase(code), FREQUENCY),
                     g3=self.g3(code), ro=1 / self.conductance(code),
                     cin=self.cin(code), cout=self.cout(code))


# slice characterisation

def characterisation_deck(env, codes):
    lines = [
        "gm slice with its cmfb, bias and dac: y parameters at 15 MHz and the dc transfer",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".param vdd={env['vdd']}",
        f".param code={codes[0]}",
        f"vsupply vdd 0 {env['vdd']}",
        f".include {DAC_CODE}",
        "xbias vdd 0 idac vbp vbpc vbn vbnc bias",
        "",
        "* differential input driven at the pins, about 0.32 v",
        f"vcm cm 0 {VCM}",
        "vin inp cm dc 0 ac 0.5",
        "ein inn cm cm inp 1",
        "",
        "* outputs sensed into their nodes; each node is held by 1 F against its drive",
        "xdut vdd 0 inp inn sp sn vbp vbpc vbnc vbn vcmc gm_slice",
        "vsp sp op 0",
        "vsn sn on 0",
        "xcm vdd 0 op on cm vcmc vbp cmfb",
        "vop dp 0 dc 0 ac 0",
        "cop dp op 1",
        "von dn 0 dc 0 ac 0 180",
        "con dn on 1",
        # a slice has no differential feedback of its own: the inductor holds the outputs
        # together at dc, so an offset cannot rail them, and is open at 15 MHz
        "lhold op on 1k",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in codes:
        lines += [
            f"alterparam code={code}",
            "reset",
            "alter @vin[acmag] = 0.5",
            "alter @vop[acmag] = 0",
            "alter @von[acmag] = 0",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            "let y21 = i(vsp) - i(vsn)",
            "let y11 = -i(vin) / v(inp)",
            f"let gm{code} = mag(y21)",
            f"let phase{code} = 180 / pi * cph(y21)",
            f"let cin{code} = imag(y11) / {OMEGA}",
            *[f"echo result {name}{code} $&{name}{code}" for name in ("gm", "phase", "cin")],
            "alter @vin[acmag] = 0",
            "alter @vop[acmag] = 0.5",
            "alter @von[acmag] = 0.5",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            "let y22 = -i(vop) / v(op)",
            f"let cout{code} = imag(y22) / {OMEGA}",
            f"echo result cout{code} $&cout{code}",
            # the real part at 15 MHz is negative, so ro is taken at 1 MHz; 0.5 V each side
            # puts the current of one side over the whole differential volt
            f"ac lin 1 {RO_FREQUENCY} {RO_FREQUENCY}",
            "let y22 = -i(vop) / v(op)",
            f"let gout{code} = real(y22) / 2",
            f"echo result gout{code} $&gout{code}",
            f"dc vin {-G3_SPAN / 2 - 2 * SWEEP_STEP} {G3_SPAN / 2 + 2 * SWEEP_STEP} {SWEEP_STEP / 2}",
            "let vdiff = v(inp) - v(inn)",
            "let idiff = i(vsp) - i(vsn)",
            f"wrdata dc{code}.dat vdiff idiff",
        ]
    lines += ["rusage time", ".endc"]
    return lines


def characterise(env, codes=CODES):
    values = tb.run(env, "slice", characterisation_deck(env, codes))
    names = [f"{name}{code}" for code in codes for name in ("gm", "phase", "cin", "cout", "gout")]
    tb.need(values, names, "slice")

    g3 = []
    for code in codes:
        table = measure.read_table(env["dir"] / f"dc{code}.dat", ["vdiff", "idiff"])
        g3.append(model_fit.fit_cubic(table["vdiff"], table["idiff"], G3_SPAN).g3)

    def column(name):
        return [values[f"{name}{code}"] for code in codes]

    for code in codes:
        if not 1e-6 < values[f"gm{code}"] < 1e-3:
            raise tb.BenchError(f"slice: gm at code {code} is {values[f'gm{code}']} S")
        if values[f"gout{code}"] <= 0 or values[f"cin{code}"] <= 0 or values[f"cout{code}"] <= 0:
            raise tb.BenchError(f"slice: output conductance or a capacitance at code {code} is not positive")

    # g3 changes sign across the codes, so its fit has no relative error
    fits = Fits(gm=model_fit.fit_code(codes, column("gm"), 3),
                phase=model_fit.fit_code(codes, column("phase"), 3),
                g3=_fit_signed(codes, g3),
                conductance=model_fit.fit_code(codes, column("gout"), 3),
                cin=model_fit.fit_code(codes, column("cin"), 3),
                cout=model_fit.fit_code(codes, column("cout"), 3))
    measured = {code: {"gm": values[f"gm{code}"], "phase": values[f"phase{code}"], "g3": g3[index],
                       "gout": values[f"gout{code}"], "cin": values[f"cin{code}"], "cout": values[f"cout{code}"]}
                for index, code in enumerate(codes)}
    return fits, measured


def _fit_signed(codes, values):
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise tb.BenchError("slice: g3 is not finite")
    coefficients = np.polynomial.polynomial.polyfit(codes, values, 3)
    return model_fit.CodeFit(tuple(float(c) for c in coefficients), math.nan)


# the model filter, read from the transistor filter

SLICE_PARAMETERS = "gm={gm*k%s} g3={g3*k%s} tau={tau} ro={ro} cin={cin} cout={cout}"


def model_filter(text=None):
    """The filter subcircuit with each gm_slice replaced by the Verilog-A slice. CMFBs go,
    since the model holds its own common mode; the output load becomes a slice's input
    capacitance; the idle sampling networks and the wiring come in as the nodes' extra
    capacitance (cx1, cx2). The lead resistors and the MIM capacitors stay the kit's. Each
    slice's gm and g3 carry a factor k<name> for mismatch. Returns the subcircuit
    filter_model, the number of slices on node 1 and on node 2, the slices' names and the
    number of slices from node 2 to node 1 (gm3) and from node 1 to node 2 (gm4)."""
    text = FILTER.read_text() if text is None else text
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(r"(?ms)^\.subckt filter (.*?)$(.*?)^\.ends", joined)
    if not body:
        raise tb.BenchError(f"{FILTER}: no subcircuit filter")
    ports = body.group(1).split()
    if ports[:8] != ["vdd", "vss", "inp", "inn", "n1p", "n1n", "n2p", "n2n"]:
        raise tb.BenchError(f"{FILTER}: ports {' '.join(ports[:8])} are not those the model expects")

    def node(name):
        return "0" if name == "vss" else name

    devices, names, outputs, inputs = [], [], [], []
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = [field for field in fields if "=" not in field][-1]
        name = fields[0][1:]
        if kind == "gm_slice":
            devices.append(f"n{name} {' '.join(node(net) for net in fields[3:7])} gmva "
                           + SLICE_PARAMETERS % (name, name))
            names.append(name)
            inputs.append(set(fields[3:5]))
            outputs.append(set(fields[5:7]))
        elif kind == "cmfb" or kind == "sampler_idle":
            continue
        elif kind == "load":
            devices += [f"c{name}p {fields[3]} 0 {{cin}}", f"c{name}n {fields[4]} 0 {{cin}}"]
        elif kind in ("rppd", "cap_cmim"):
            devices.append(" ".join(node(net) for net in fields))
        else:
            raise tb.BenchError(f"{FILTER}: no model for '{line.strip()}'")
    node1 = sum(1 for nets in outputs if nets == {"n1p", "n1n"})
    node2 = sum(1 for nets in outputs if nets == {"n2p", "n2n"})
    if node1 == 0 or node2 == 0 or node1 + node2 != len(names):
        raise tb.BenchError(f"{FILTER}: slices drive {node1} times node 1 and {node2} times node 2 of {len(names)}")
    node_1, node_2 = {"n1p", "n1n"}, {"n2p", "n2n"}
    gm3 = sum(1 for ins, outs in zip(inputs, outputs) if ins == node_2 and outs == node_1)
    gm4 = sum(1 for ins, outs in zip(inputs, outputs) if ins == node_1 and outs == node_2)
    if gm3 == 0 or gm4 == 0:
        raise tb.BenchError(f"{FILTER}: no slice joins node 2 to node 1 or node 1 to node 2")
    lines = [
        ".subckt filter_model inp inn n1p n1n n2p n2n gm=0 g3=0 tau=0 ro=1e7 cin=0 cout=0 cx1=0 cx2=0 "
        + " ".join(f"k{name}=1" for name in names),
        *devices,
        "* wiring, idle sampling networks and the rest of the output load",
        "cx1p n1p 0 {cx1}",
        "cx1n n1n 0 {cx1}",
        "cx2p n2p 0 {cx2}",
        "cx2n n2n 0 {cx2}",
        ".ends filter_model",
    ]
    return FilterModel(lines, node1, node2, names, gm3, gm4)


def filter_instance(suffix, nodes, slice_model, extras, factors=None):
    if len(extras) != 2 or not all(math.isfinite(value) and value >= 0 for value in extras):
        raise tb.BenchError(f"the extra node capacitance {extras} is not two capacitances")
    values = {"gm": slice_model.gm, "g3": slice_model.g3, "tau": slice_model.tau, "ro": slice_model.ro,
              "cin": slice_model.cin, "cout": slice_model.cout, "cx1": extras[0], "cx2": extras[1]}
    values |= {f"k{name}": factor for name, factor in (factors or {}).items()}
    return (f"xfilter{suffix} {' '.join(nodes)} filter_model "
            + " ".join(f"{name}={value:.6e}" for name, value in values.items()))


def model_deck(env, title, filter_lines, body, control):
    return [
        title,
        f".include {env['header']}",
        f".model gmva gm_slice_va vcm={VCM}",
        *filter_lines,
        "",
        *body,
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        *control,
        "rusage time",
        ".endc",
    ]


def single_filter(slice_model, extras):
    return [
        filter_instance("", ["inp", "inn", "n1p", "n1n", "n2p", "n2n"], slice_model, extras),
        f"cportp n1p 0 {PORT_LOAD}",
        f"cportn n1n 0 {PORT_LOAD}",
    ]


def input_lines(acmag):
    return [
        "* differential input about vcm through 1 kohm",
        f"vinp ins 0 dc {VCM} ac {acmag}",
        "rinp ins inp 1k",
        f"vinn inns 0 dc {VCM} ac {acmag} 180",
        "rinn inns inn 1k",
    ]


def drive_lines(node1, node2, drive):
    # 0.5 A into the p side and out of the n side of the driven node
    lines = []
    for index, (p, n) in enumerate((node1, node2), start=1):
        level = 0.5 if drive == index else 0
        lines += [f"i{index}p 0 {p} dc 0 ac {level}", f"i{index}n 0 {n} dc 0 ac {level} 180"]
    return lines


NODE_CONTROL = [
    f"ac lin 1 {FREQUENCY} {FREQUENCY}",
    "let v1 = v({1p}) - v({1n})",
    "let v2 = v({2p}) - v({2n})",
    "let v1r = real(v1)",
    "let v1i = imag(v1)",
    "let v2r = real(v2)",
    "let v2i = imag(v2)",
    *[f"echo result {name} $&{name}" for name in ("v1r", "v1i", "v2r", "v2i")],
]


def node_control(node1, node2):
    names = {"1p": node1[0], "1n": node1[1], "2p": node2[0], "2n": node2[1]}
    return [line.format(**names) if "v({" in line else line for line in NODE_CONTROL]


def column(values, deck):
    tb.need(values, ["v1r", "v1i", "v2r", "v2i"], deck)
    return [complex(values["v1r"], values["v1i"]), complex(values["v2r"], values["v2i"])]


# the transistor filter

TRANSISTOR_NODES = (("outp", "outn"), ("xdut.n2p", "xdut.n2n"))


def transistor_node_deck(env, code, drive, optran):
    vdd = env["vdd"]
    return [
        f"firgmcal node admittance at code {code}, node {drive} driven",
        *tb.includes(env, logic=False),
        *tb.supplies(vdd),
        *input_lines(0),
        *tb.code_sources(vdd, code),
        *drive_lines(*TRANSISTOR_NODES, drive),
        *tb.AC_SOLVER,
        ".control",
        "set num_threads=1",
        optran,
        *node_control(*TRANSISTOR_NODES),
        "echo result iref_v $&op1.v(iref)",
        "rusage time",
        ".endc",
    ]


def transistor_nodes(env, code):
    columns, irefs, fallbacks = [], [], 0
    for drive in (1, 2):
        name = f"nodes{code}_{drive}"
        values, fallback = tb.run_with_fallback(
            env, name, lambda optran: transistor_node_deck(env, code, drive, optran),
            tb.OP_FAST, tb.OP_FALLBACK, "with Newton, gmin and source stepping first")
        tb.need(values, ["iref_v"], name)
        columns.append(column(values, name))
        irefs.append(values["iref_v"])
        fallbacks += fallback
    return model_fit.node_admittance(*columns), irefs, fallbacks


# the model filter

MODEL_NODES = (("n1p", "n1n"), ("n2p", "n2n"))


def model_nodes(env, slice_model, extras, filter_lines, name):
    columns = []
    for drive in (1, 2):
        deck = f"{name}_{drive}"
        body = single_filter(slice_model, extras) + input_lines(0) + drive_lines(*MODEL_NODES, drive)
        lines = model_deck(env, f"model filter node admittance, node {drive} driven", filter_lines, body,
                           node_control(*MODEL_NODES))
        columns.append(column(tb.run(env, deck, lines), deck))
    return model_fit.node_admittance(*columns)


def model_response(env, slice_model, extras, filter_lines, name):
    control = [
        "ac dec 400 2meg 80meg",
        "let h = (v(n1p) - v(n1n)) / (v(inp) - v(inn))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat h",
        "let points = length(h)",
        "echo result ac_points $&points",
    ]
    body = single_filter(slice_model, extras) + input_lines(0.5)
    values = tb.run(env, name, model_deck(env, "model filter ac response", filter_lines, body, control))
    tb.need(values, ["ac_points"], name)
    table = measure.read_table(env["dir"] / f"{name}.dat", ["frequency", "h"])
    return measure.fit_bandpass(table["frequency"].real, table["h"])


def node_capacitance(admittance):
    """Capacitance of each side of node 1 and node 2, the other node held."""
    return admittance[0, 0].imag / OMEGA, admittance[1, 1].imag / OMEGA


def extra_capacitance(transistor, bare):
    """What node 1 and node 2 of the transistor filter carry beyond the bare model's nodes."""
    extras = tuple(total - own for total, own in zip(node_capacitance(transistor), node_capacitance(bare)))
    if not all(math.isfinite(value) for value in extras):
        raise tb.BenchError(f"the extra node capacitance is not finite ({extras} F)")
    if min(extras) < 0:
        raise tb.BenchError(f"the model's nodes carry more capacitance than the transistors' ({extras} F)")
    return extras


def drawn_gm_ratio(admittance, filter_model, slice_gm):
    """The drawn slices' Gm, from the transistor filter's cross admittances, over the
    characterised slice's. Printed for information only: the model never uses it."""
    drawn = (abs(admittance[0, 1]) / filter_model.gm3 + abs(admittance[1, 0]) / filter_model.gm4) / 2
    return drawn / slice_gm


def build(env, code=COMPARED_CODE):
    """Characterises the schematic slice, which sets every slice of the model, and adds to
    node 1 and node 2 the capacitance of what is not a slice (wiring, the idle sampling
    networks and the output load beyond its input pairs)."""
    if not OSDI.exists():
        raise tb.BenchError(f"{OSDI} is missing: run make model")
    fits, measured = characterise(env)
    if code not in measured:
        raise tb.BenchError(f"code {code} is not among the characterised codes")
    filter_model = model_filter()
    slice_model = fits.at(code)

    # the node capacitance of the extracted core by ac, less what the model's own slices, mim
    # caps and load inputs put there; only the diagonal's imaginary part is taken, so gm,
    # conductance and the cross admittances stay the characterised slice's. gm2 loads node 1
    # with its own quadrature current, so a phase of the drawn slice beyond the schematic's
    # still reaches cx1 (about 10 fF per degree)
    transistor, irefs, fallbacks = transistor_nodes(env, code)
    target = node_capacitance(transistor)
    bare = model_nodes(env, slice_model, (0.0, 0.0), filter_model.lines, f"model_bare{code}")
    extras = extra_capacitance(transistor, bare)
    return {"fits": fits, "measured": measured, "filter": filter_model.lines, "names": filter_model.names,
            "filter_model": filter_model, "slices": (filter_model.node1, filter_model.node2),
            "transistor": transistor, "irefs": irefs, "fallbacks": fallbacks, "target": target,
            "slice": slice_model, "extras": extras}


def main():
    env = tb.environment()
    model = build(env)
    fits, extras, slice_model = model["fits"], model["extras"], model["slice"]

    check = node_capacitance(model_nodes(env, slice_model, extras, model["filter"], f"model_nodes{COMPARED_CODE}"))
    model_fit_result = model_response(env, slice_model, extras, model["filter"], f"model_ac{COMPARED_CODE}")
    values, transistor_fit, op_fallbacks = cal.response(env, COMPARED_CODE)

    device = model["irefs"] + [values["iref_v"]]
    if max(device) - min(device) > tb.IREF_TOLERANCE:
        tb.fail(f"the iref diode differs between runs ({device}), so the runs saw different samples")

    def error(fit):
        return 100 * (fit.f0_hz / transistor_fit.f0_hz - 1)

    measured = model["measured"][COMPARED_CODE]
    transistor = model["transistor"]
    print(f"f0_error_pct = {error(model_fit_result):.4f}")
    print(f"f0_model_mhz = {model_fit_result.f0_hz / 1e6:.4f}")
    print(f"f0_transistor_mhz = {transistor_fit.f0_hz / 1e6:.4f}")
    print(f"q_model = {model_fit_result.q:.4f}")
    print(f"q_transistor = {transistor_fit.q:.4f}")
    print(f"gain_model_db = {model_fit_result.gain_db:.4f}")
    print(f"gain_transistor_db = {transistor_fit.gain_db:.4f}")
    print(f"slices_node1 = {model['slices'][0]}")
    print(f"slices_node2 = {model['slices'][1]}")
    print(f"slice_gm_us = {slice_model.gm * 1e6:.4f}")
    print(f"slice_gm_measured_us = {measured['gm'] * 1e6:.4f}")
    print(f"slice_gm_fit_error_pct = {fits.gm.worst_error_pct:.4f}")
    print(f"slice_phase_deg = {fits.phase(COMPARED_CODE):.4f}")
    print(f"slice_tau_ps = {slice_model.tau * 1e12:.3f}")
    print(f"slice_g3_ua_per_v3 = {slice_model.g3 * 1e6:.4f}")
    print(f"slice_ro_mohm = {slice_model.ro / 1e6:.4f}")
    print(f"slice_cin_ff = {slice_model.cin * 1e15:.3f}")
    print(f"slice_cout_ff = {slice_model.cout * 1e15:.3f}")
    print(f"slice_gm_drawn_ratio = {drawn_gm_ratio(transistor, model['filter_model'], measured['gm']):.5f}")
    print(f"node1_ff = {model['target'][0] * 1e15:.2f}")
    print(f"node2_ff = {model['target'][1] * 1e15:.2f}")
    print(f"node1_extra_ff = {extras[0] * 1e15:.2f}")
    print(f"node2_extra_ff = {extras[1] * 1e15:.2f}")
    print(f"node1_model_ff = {check[0] * 1e15:.2f}")
    print(f"node2_model_ff = {check[1] * 1e15:.2f}")
    print(f"op_fallbacks = {model['fallbacks'] + op_fallbacks}")


if __name__ == "__main__":
    tb.guarded(main)
