import measure
import testbench as tb

RESET_CODE = 32
STOP = 1.75e-6


def response(env, code):
    values = tb.run(env, f"ac{code}", tb.ac_deck(env, code))
    tb.need(values, ["iref_v", "ac_points"], f"ac{code}")
    table = measure.read_table(env["dir"] / f"ac{code}.dat", ["frequency", "h"])
    fit = measure.fit_bandpass(table["frequency"].real, table["h"])
    return values, fit


def calibration_deck(env):
    vdd = env["vdd"]
    half = vdd / 2
    return [
        "firgmcal calibration transient",
        *tb.includes(env, logic=True),
        *tb.supplies(vdd),
        *tb.input_sources(),
        *tb.logic_sources(vdd),
        ".control",
        "set num_threads=1",
        "save v(done) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(iref)"
        " v(xdut.pre) v(xdut.repp) v(xdut.repn) v(xdut.strobe) i(vsup)",
        f"tran 0.1n {STOP} 0 0.2n",
        "meas tran iref_v find v(iref) at=0",
        f"meas tran t_done when v(done)={half} rise=1",
        f"meas tran t_release when v(xdut.pre)={half} fall=1",
        "let repd = v(xdut.repp) - v(xdut.repn)",
        "meas tran start_v find repd at=$&t_release",
        "let settled = t_done + 50e-9",
        f"meas tran supply_a avg i(vsup) from=$&settled to={STOP}",
        f"meas tran rep_cm avg v(xdut.repp) from=$&settled to={STOP}",
        f"meas tran rep_cmn avg v(xdut.repn) from=$&settled to={STOP}",
        *[f"meas tran code{i}_v find v(code{i}) at={STOP}" for i in range(6)],
        f"meas tran err_v find v(range_err) at={STOP}",
        *[f"echo result {name} $&{name}" for name in
          ["iref_v", "t_done", "t_release", "start_v", "supply_a", "rep_cm", "rep_cmn", "err_v"]
          + [f"code{i}_v" for i in range(6)]],
        "rusage time",
        ".endc",
    ]


def main():
    env = tb.environment()

    before, fit_before = response(env, RESET_CODE)

    values = tb.run(env, "calibration", calibration_deck(env))
    tb.need(values, ["iref_v", "t_done", "t_release", "start_v", "supply_a"], "calibration")
    code = tb.code_of(values, env["vdd"])

    after, fit_after = response(env, code)

    # one mismatch sample must reach all three runs unchanged
    device = [before["iref_v"], values["iref_v"], after["iref_v"]]
    if max(device) - min(device) > 1e-6:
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
    print(f"start_error_mv = {(values['start_v'] + 0.2) * 1e3:.3f}")
    print(f"replica_cm_after_done_v = {(values['rep_cm'] + values['rep_cmn']) / 2:.4f}")


if __name__ == "__main__":
    tb.guarded(main)
