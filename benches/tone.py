import math

import measure
import testbench as tb

FREQUENCY = 15e6
PEAK = 0.05
# five whole periods for the FFT of the fundamental and the third harmonic
CYCLES = 5

# done rises on the 52nd clock edge after the reset release, 1.288 us after it in the CI run
# of 5e4bae5 at all four corners; the window opens at LATEST_DONE + SETTLE, at least 0.36 us
# after done, and the filter's envelope settles with 2Q/w0 = 64 ns, which leaves 0.4% of the
# last code step. The window was 6 periods from 0.4 us after LATEST_DONE before, which took
# 600 to 654 CPU seconds a corner.
LATEST_DONE = tb.RELEASE + 1.35e-6
SETTLE = 0.3e-6


def tone_deck(env, stop, settings):
    vdd = env["vdd"]
    return [
        "firgmcal calibration and 15 mhz tone",
        *tb.includes(env, logic=True),
        *tb.supplies(vdd, ramp=True),
        *tb.input_sources(PEAK, FREQUENCY),
        *tb.logic_sources(vdd),
        *tb.TRANSIENT,
        ".control",
        *tb.transient_control(settings),
        "save v(done) v(inp) v(inn) v(outp) v(outn) v(iref)",
        tb.transient_line(settings, stop),
        f"meas tran iref_v find v(iref) at={tb.IREF_AT}",
        f"meas tran t_done when v(done)={vdd / 2} rise=1",
        "let vin = v(inp) - v(inn)",
        "let vout = v(outp) - v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tone.dat vin vout",
        "echo result iref_v $&iref_v",
        "echo result t_done $&t_done",
        "rusage time",
        ".endc",
    ]


def main():
    env = tb.environment()
    stop = LATEST_DONE + SETTLE + CYCLES / FREQUENCY

    values, fallbacks = tb.run_transient(env, "tone", lambda settings: tone_deck(env, stop, settings))
    tb.need(values, ["iref_v", "t_done"], "tone")
    if values["t_done"] > LATEST_DONE:
        tb.fail(f"done rose at {values['t_done'] * 1e9:.1f} ns, after the tone window had begun")

    table = measure.read_table(env["dir"] / "tone.dat", ["time", "vin", "vout"])
    source = measure.tone(table["time"], table["vin"], FREQUENCY, CYCLES)
    output = measure.tone(table["time"], table["vout"], FREQUENCY, CYCLES)

    print(f"iref_diode_v = {values['iref_v']:.6f}")
    print(f"gain_db = {20 * math.log10(output.amplitude / source.amplitude):.4f}")
    print(f"hd3_dbc = {output.hd3_dbc:.3f}")
    print(f"transient_fallbacks = {fallbacks}")
    print(f"input_vpp_mv = {2e3 * source.amplitude:.2f}")


if __name__ == "__main__":
    tb.guarded(main)
