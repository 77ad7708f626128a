import math

import cal
import measure
import testbench as tb

# the code that cal found at tt on the extracted core in the CI run that the datasheet names
CODE = 27
BAND_HZ = (1e6, 100e6)


def noise_deck(env, optran):
    vdd = env["vdd"]
    return [
        f"firgmcal output noise at code {CODE}",
        *tb.includes(env, logic=False),
        *tb.supplies(vdd),
        *tb.input_sources(),
        *tb.code_sources(vdd, CODE),
        # klu breaks .noise, so the default solver stays here
        ".option keepopinfo",
        ".control",
        "set num_threads=1",
        optran,
        f"noise v(outp,outn) vinp dec 40 {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.dat onoise_spectrum",
        "setplot noise2",
        "echo result onoise_total $&onoise_total",
        "rusage time",
        ".endc",
    ]


def main():
    env = tb.environment()
    values, fallbacks = tb.run_with_fallback(env, "noise", lambda optran: noise_deck(env, optran),
                                             tb.OP_FAST, tb.OP_FALLBACK, "with the stepping first")
    tb.need(values, ["onoise_total"], "noise")
    spectrum = measure.read_table(env["dir"] / "noise.dat", ["frequency", "onoise_spectrum"])
    _, fit, _ = cal.response(env, CODE)

    frequency = spectrum["frequency"].real
    density = spectrum["onoise_spectrum"].real
    at_f0 = float(measure.np.interp(fit.f0_hz, frequency, density))
    gain = 10 ** (fit.gain_db / 20)
    print(f"code = {CODE}")
    print(f"f0_mhz = {fit.f0_hz / 1e6:.4f}")
    print(f"output_density_nv = {at_f0 * 1e9:.2f}")
    print(f"input_density_nv = {at_f0 / gain * 1e9:.2f}")
    print(f"output_total_uv = {values['onoise_total'] * 1e6:.1f}")
    # a 100 mVpp differential tone at f0 against the integrated output noise
    signal = 0.1 / 2 / math.sqrt(2) * gain
    print(f"snr_db = {20 * math.log10(signal / values['onoise_total']):.1f}")
    print(f"op_fallbacks = {fallbacks}")


if __name__ == "__main__":
    tb.guarded(main)
