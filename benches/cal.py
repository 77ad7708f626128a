import measure
import testbench as tb

RESET_CODE = 32
STOP = tb.RELEASE + 1.45e-6
# points of the replica's ramp about the mid-window chop edge: two before it, one after the
# output chopper and the slices have settled
CHOP_POINTS = {"far": -18e-9, "near": -3e-9, "after": 5e-9}


def response(env, code):
    values, fallbacks = tb.run_ac(env, code)
    tb.need(values, ["iref_v", "ac_points"], f"ac{code}")
    table = measure.read_table(env["dir"] / f"ac{code}.dat", ["frequency", "h"])
    fit = measure.fit_bandpass(table["frequency"].real, table["h"])
    return values, fit, fallbacks


def calibration_deck(env, settings):
    vdd = env["vdd"]
    half = vdd / 2
    bits = range(1, 7)
    probes = {"vcm": "v(xdut.vcm)", "vrefp": "v(vrefp)", "ktap": "v(xdut.vtp) - v(xdut.vtn)"}
    lines = [
        "firgmcal calibration transient",
        *tb.includes(env, logic=True),
        *tb.supplies(vdd, ramp=True),
        *tb.input_sources(),
        *tb.logic_sources(vdd),
        *tb.TRANSIENT,
        ".control",
        *tb.transient_control(settings),
        "save v(done) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(iref)"
        " v(xdut.pre) v(xdut.repp) v(xdut.repn) v(xdut.strobe) i(vsup)"
        " v(xdut.vcm) v(vrefp) v(xdut.vtp) v(xdut.vtn) v(xdut.chop)",
        tb.transient_line(settings, STOP),
        f"meas tran iref_v find v(iref) at={tb.IREF_AT}",
        f"meas tran t_done when v(done)={half} rise=1",
        "let repd = v(xdut.repp) - v(xdut.repn)",
        *[f"let {name} = {expression}" for name, expression in probes.items()],
    ]

    # each release and strobe of the six bits
    for bit in bits:
        lines += [
            f"meas tran t_release{bit} when v(xdut.pre)={half} fall={bit}",
            f"meas tran t_strobe{bit} when v(xdut.strobe)={half} rise={bit}",
            f"meas tran start{bit}_v find repd at=$&t_release{bit}",
            f"meas tran t_chop{bit} when v(xdut.chop)={half} rise={bit}",
        ]
        for point, offset in CHOP_POINTS.items():
            lines += [
                f"let t_{point}{bit} = t_chop{bit} + {offset}",
                f"meas tran chop_{point}{bit} find repd at=$&t_{point}{bit}",
            ]
        for name in probes:
            lines += [
                f"meas tran {name}_release{bit} find {name} at=$&t_release{bit}",
                f"meas tran {name}_strobe{bit} find {name} at=$&t_strobe{bit}",
            ]

    lines += [
        "let settled = t_done + 50e-9",
        f"meas tran supply_a avg i(vsup) from=$&settled to={STOP}",
        f"meas tran rep_cm avg v(xdut.repp) from=$&settled to={STOP}",
        f"meas tran rep_cmn avg v(xdut.repn) from=$&settled to={STOP}",
        *[f"meas tran code{i}_v find v(code{i}) at={STOP}" for i in range(6)],
        f"meas tran err_v find v(range_err) at={STOP}",
    ]
    results = ["iref_v", "t_done", "supply_a", "rep_cm", "rep_cmn", "err_v"]
    results += [f"code{i}_v" for i in range(6)]
    results += [f"start{bit}_v" for bit in bits]
    results += [f"t_chop{bit}" for bit in bits]
    results += [f"chop_{point}{bit}" for point in CHOP_POINTS for bit in bits]
    results += [f"t_{event}{bit}" for event in ("release", "strobe") for bit in bits]
    results += [f"{name}_{event}{bit}" for name in probes for event in ("release", "strobe") for bit in bits]
    lines += [f"echo result {name} $&{name}" for name in results]

    # waveform for the datasheet's calibration plot
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata calibration.dat repd v(done) " + " ".join(f"v(code{i})" for i in range(6)),
    ]
    lines += ["rusage time", ".endc"]
    return lines


def drift_mv(values, name):
    """Largest excursion of a reference from its value at the first release, over every
    release and strobe."""
    first = values[f"{name}_release1"]
    seen = [values[f"{name}_{event}{bit}"] for event in ("release", "strobe") for bit in range(1, 7)]
    return 1e3 * max(abs(value - first) for value in seen)


def main():
    env = tb.environment()

    before, fit_before, op_before = response(env, RESET_CODE)

    values, fallbacks = tb.run_transient(env, "calibration", lambda settings: calibration_deck(env, settings))
    tb.need(values, ["iref_v", "t_done", "supply_a", "start6_v", "ktap_strobe6"]
            + [f"chop_{point}{bit}" for point in CHOP_POINTS for bit in range(1, 7)], "calibration")
    code = tb.code_of(values, env["vdd"])

    after, fit_after, op_after = response(env, code)

    # one mismatch sample must reach all three runs unchanged: the two operating points and the
    # transient's settled value agree to one printed count (tb.IREF_TOLERANCE)
    device = [before["iref_v"], values["iref_v"], after["iref_v"]]
    if max(device) - min(device) > tb.IREF_TOLERANCE:
        tb.fail(f"the iref diode differs between runs ({device}), so the runs saw different samples")

    print(f"iref_diode_v = {device[0]:.6f}")
    print(f"f0_uncal_mhz = {fit_before.f0_hz / 1e6:.4f}")
    print(f"f0_mhz = {fit_after.f0_hz / 1e6:.4f}")
    print(f"q = {fit_after.q:.4f}")
    print(f"gain_db = {fit_after.gain_db:.4f}")
    print(f"cycles = {tb.cycles_of(values['t_done'])}")
    print(f"code = {code}")
    print(f"range_err = {int(values['err_v'] > env['vdd'] / 2)}")
    print(f"power_mw = {-values['supply_a'] * env['vdd'] * 1e3:.4f}")
    starts = [values[f"start{bit}_v"] for bit in range(1, 7)]
    print(f"start_error_mv = {max(abs(start + 0.2) for start in starts) * 1e3:.3f}")
    windows = [values[f"t_strobe{bit}"] - values[f"t_release{bit}"] for bit in range(1, 7)]
    print(f"window_error_pct = {100 * (sum(windows) / len(windows) / (2 * tb.CLOCK_PERIOD) - 1):.4f}")
    chops = [(values[f"t_chop{bit}"] + CHOP_POINTS["far"], values[f"chop_far{bit}"],
              values[f"t_chop{bit}"] + CHOP_POINTS["near"], values[f"chop_near{bit}"],
              values[f"t_chop{bit}"] + CHOP_POINTS["after"], values[f"chop_after{bit}"]) for bit in range(1, 7)]
    chop_mean, chop_worst = measure.step_loss_pct(chops, 2 * tb.CLOCK_PERIOD)
    print(f"chop_loss_pct = {chop_mean:.3f}")
    print(f"chop_loss_worst_pct = {chop_worst:.3f}")
    for name in ("vcm", "vrefp", "ktap"):
        print(f"{name}_drift_mv = {drift_mv(values, name):.3f}")
    print(f"transient_fallbacks = {fallbacks}")
    print(f"op_fallbacks = {op_before + op_after}")
    print(f"replica_cm_after_done_v = {(values['rep_cm'] + values['rep_cmn']) / 2:.4f}")


if __name__ == "__main__":
    tb.guarded(main)
