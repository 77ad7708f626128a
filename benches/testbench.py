import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["firgmcal"]
COSIM = ROOT / "build" / "cosim" / "cal_logic_cosim.so"

CLOCK_PERIOD = 25e-9
FIRST_EDGE = 12.5e-9
# the transients start from power-up, whose operating point (every source at zero) always
# converges; the extracted core's operating point at full supply fails gmin and source
# stepping at some corners. rst_n is released 0.5 us after vdd settles, as the README states.
RAMP = 100e-9
RELEASE = RAMP + 0.5e-6
LOGIC_INPUTS = ["pre", "chop", "strobe", "sample"] + [f"t{i}" for i in range(7)] + [f"b{i}" for i in range(3)]
LOGIC_STATUS = ["done", "err"] + [f"c{i}" for i in range(6)]

PORTS = ("vdd 0 inp inn outp outn vrefp vrefn iref clk rst_n done range_err code0 code1 code2 code3 code4 code5 "
         "clk_l rst_l cmp_l " + " ".join(f"{name}_l" for name in LOGIC_INPUTS + LOGIC_STATUS))


class BenchError(Exception):
    pass


class TimestepError(BenchError):
    pass


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset (use signoff sim signoff/firgmcal.toml BENCH --corner tt)")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def includes(env, logic):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in LEVELS]
    if logic:
        if not COSIM.exists():
            raise BenchError(f"{COSIM} is missing: run make cosim")
        lines.append(f".include {ROOT / 'spice' / 'cal_logic.spice'}")
        lines.append(f'.model cal_logic_model d_cosim simulation="{COSIM}" delay=150p')
    return lines


def supplies(vdd, load_farad=10e-15, ramp=False):
    # the dut line comes first and never changes, so every run of a sample draws the same mismatch
    def source(value):
        return f"pwl(0 0 {RAMP} {value})" if ramp else f"{value}"
    return [
        f"xdut {PORTS} firgmcal",
        "",
        "* supply and references" + (f", ramped from zero over {RAMP * 1e9:g} ns" if ramp else ""),
        f"vsup vsup 0 {source(vdd)}",
        "rsup vsup vdd 0.2",
        f"vrefp refp 0 {source(0.52)}",
        "rrefp refp vrefp 50",
        f"vrefn refn 0 {source(0.12)}",
        "rrefn refn vrefn 50",
        f"iref vdd iref {source('10u')}",
        "",
        "* load beyond the port",
        f"cloadp outp 0 {load_farad}",
        f"cloadn outn 0 {load_farad}",
    ]


def code_sources(vdd, code):
    levels = {"pre": 1, "chop": 0, "strobe": 0, "sample": 1}
    levels |= {f"t{i}": int((code >> 3) > i) for i in range(7)}
    levels |= {f"b{i}": (code >> i) & 1 for i in range(3)}
    levels |= {"done": 0, "err": 0} | {f"c{i}": (code >> i) & 1 for i in range(6)}
    lines = ["* sequencer outputs held at one code"]
    for name, level in levels.items():
        lines += [f"vl{name} {name}_s 0 {level * vdd}", f"rl{name} {name}_s {name}_l 100"]
    lines += [
        "vclk clks 0 0", "rclk clks clk 100",
        "vrst rsts 0 0", "rrst rsts rst_n 100",
    ]
    return lines


# klu takes a third off the transients on the extracted core; the default solver stays
# for .noise, which klu breaks
TRANSIENT = [".option klu"]
# The long transients run at the configuration's gear and reltol 1e-4 with a 0.5 ns step limit.
# At reltol 1e-3, with gear or trap, a 0.5 or 1 ns step and abstol 1 pA or 0.1 nA, calibrations
# stopped now and then with "timestep too small" while the StrongARM regenerated after a strobe
# (doc/design_notes.rst, Timestep stops in the StrongARM's regeneration), and signoff voids such
# a run. Every one of those decks ran through at these settings. A transient that still stops
# runs once more with a 0.25 ns step, and the bench prints how many did.
class Settings(NamedTuple):
    max_step: str


FIRST = Settings("0.5n")
FALLBACK = Settings("0.25n")


def transient_control(settings):
    return ["set num_threads=1"]


def transient_line(settings, stop):
    return f"tran 0.1n {stop} 0 {settings.max_step}"


def run_with_fallback(env, name, build, first, second, second_text):
    """Runs the deck build(first); if ngspice stops it with "timestep too small", runs
    build(second) under another name. Returns the values and the number of fallbacks."""
    try:
        return run(env, name, build(first)), 0
    except TimestepError as error:
        print(f"note: {error}; run again {second_text}", file=sys.stderr)
        return run(env, f"{name}_fallback", build(second)), 1


def run_transient(env, name, build):
    return run_with_fallback(env, name, build, FIRST, FALLBACK, "with a 0.25 ns step")


def logic_sources(vdd):
    # clock edges of 0.5 ns through 100 ohm, reset released between two rising edges
    return [
        "* clock, reset and the sequencer",
        f"vclk clks 0 pulse(0 {vdd} {FIRST_EDGE - 0.25e-9} 0.5n 0.5n 12n 25n)",
        "rclk clks clk 100",
        f"vrst rsts 0 pwl(0 0 {RELEASE} 0 {RELEASE + 0.5e-9} {vdd})",
        "rrst rsts rst_n 100",
        "xlogic clk_l rst_l cmp_l " + " ".join(f"{name}_l" for name in LOGIC_INPUTS + LOGIC_STATUS) + " cal_logic",
    ]


def input_sources(peak=0.0, frequency=15e6):
    # peak is the differential amplitude, split evenly between the two sides
    half = peak / 2
    return [
        "* differential input about vcm through 1 kohm",
        f"vinp ins 0 dc 0.32 ac 0.5 sin(0.32 {half} {frequency})",
        "rinp ins inp 1k",
        f"vinn inns 0 dc 0.32 ac 0.5 180 sin(0.32 {-half} {frequency})",
        "rinn inns inn 1k",
    ]


def run(env, name, lines):
    folder = env["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"

    # the kit's osdi models print warnings on stderr, which would cut into result lines
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    lines_out = (text + "\n" + errors.read_text(errors="replace")).splitlines()
    # a transient stopped by the step control ends the run with exit 1 and failed measures;
    # the stop itself is named so that run_transient can tell it apart
    stops = [line for line in lines_out if re.search(r"(?i)timestep too small", line)]
    if stops:
        raise TimestepError(f"{deck.name}: {stops[0].strip()} (see {log} and {errors})")
    if done.returncode != 0:
        raise BenchError(f"ngspice {deck.name} exited {done.returncode}, see {log} and {errors}")
    # a singular matrix inside gmin or source stepping is a step that ngspice retries; an
    # operating point that fails at last ends in an error line, which stays fatal
    bad = [line for line in lines_out
           if re.search(r"(?i)^\s*error|meas.*failed|failed!|no such|aborted", line)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log} and {errors})")
    values = {}
    for key, value in re.findall(r"(?m)^result (\w+) (\S+)\s*$", text):
        try:
            values[key] = float(value)
        except ValueError:
            raise BenchError(f"{deck.name}: result {key} is '{value}'")
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")


# ac solves its own operating point, so no op runs before it; keepopinfo keeps that point as
# op1. gmin and source stepping often fail on the extracted core, so the transient
# operating point comes first, in 5 ns steps (10 ns stopped at ff_cold); a deck that stops
# there runs again with the stepping first. doc/design_notes.rst, "CI time", has the runs.
AC_SOLVER = [".option klu keepopinfo"]
OP_FAST = "optran 0 0 0 5n 2u 0"
OP_FALLBACK = "optran 1 1 1 1n 2u 0"


def run_ac(env, code):
    """The response at one code. Returns the values and the number of fallbacks."""
    return run_with_fallback(env, f"ac{code}", lambda optran: ac_deck(env, code, optran),
                             OP_FAST, OP_FALLBACK, "with Newton, gmin and source stepping before a transient operating point in 1 ns steps")


def ac_deck(env, code, optran, load_farad=10e-15):
    vdd = env["vdd"]
    return [
        f"firgmcal ac response at code {code}",
        *includes(env, logic=False),
        *supplies(vdd, load_farad),
        *input_sources(),
        *code_sources(vdd, code),
        *AC_SOLVER,
        ".control",
        "set num_threads=1",
        # the operating point from 2 us of transient from zero node voltages (see AC_SOLVER)
        optran,
        "ac dec 400 2meg 80meg",
        # keepopinfo keeps the operating point that ac solved as the plot op1
        "echo result iref_v $&op1.v(iref)",
        "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata ac{code}.dat h",
        "let points = length(h)",
        "echo result ac_points $&points",
        "rusage time",
        ".endc",
    ]


def code_of(values, vdd):
    bits = [values[f"code{i}_v"] for i in range(6)]
    return sum((bit > vdd / 2) << i for i, bit in enumerate(bits))


# the iref diode's voltage just before the reset release, settled after the ramp. ngspice
# prints it to six digits, a microvolt at 0.3 to 0.45 V, so two runs of one sample can read
# one count apart (sample 10 of make cal-mismatch at 8b76d39: 0.383302 and 0.383303). The 31
# samples of that run spread over 2.8 mV, the closest two 31 uV apart.
IREF_AT = RELEASE - 1e-9
IREF_TOLERANCE = 1.5e-6


def cycles_of(t_done):
    edges = 0
    edge = FIRST_EDGE
    while edge < t_done:
        edges += edge > RELEASE
        edge += CLOCK_PERIOD
    return edges


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)


def guarded(main):
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        fail(error)
