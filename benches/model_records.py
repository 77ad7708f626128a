import csv
import math
import sys

import numpy as np

import measure
import model
import testbench as tb

RECORDS = tb.ROOT / "doc" / "records"
CODES = list(range(64))
TARGET_HZ = 15e6
LIMITS_MHZ = (14.25, 15.75)

# tones from 25 to 300 mVpp differential at 15 MHz, a spectrum of 128 periods after 2 us
AMPLITUDES_MVPP = [25, 50, 100, 150, 200, 250, 300]
SETTLE = 2e-6
CYCLES = 128

# mismatch of the calibration
DRAWS = 200
SEED = 1
MISMATCH_SLICES = 24
# offset sigma at the StrongARM's inputs over the 30 samples of the comp bench in the CI run of
# 68691e8; the sampling network hands the comparator 0.6 of the replica's step (alpha)
COMPARATOR_SIGMA = 1.29e-3
ALPHA = 0.6
VREF = 0.4


def write_csv(name, header, rows, note):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / name
    with open(path, "w", newline="") as out:
        out.write(f"# {note}\n")
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)
    return path


def note(env, what):
    return (f"written by benches/model_records.py {what} through signoff at corner {env['corner']} "
            f"(run folder {env['dir'].name}); Verilog-A model, slices characterised from the schematic, "
            f"wiring and other non-slice node capacitance of the extracted core at code {model.COMPARED_CODE}")


def copy_nodes(tag):
    return [f"i{tag}p", f"i{tag}n", f"o{tag}p", f"o{tag}n", f"m{tag}p", f"m{tag}n"]


def copy_sources(tag, acmag=0.5, sine=None):
    # through 1 kohm per side about vcm, as the transistor benches drive the filter
    wave = f" sin({model.VCM} {sine / 2} {TARGET_HZ})" if sine else ""
    negative = f" sin({model.VCM} {-sine / 2} {TARGET_HZ})" if sine else ""
    return [
        f"vp{tag} s{tag}p 0 dc {model.VCM} ac {acmag}{wave}",
        f"rp{tag} s{tag}p i{tag}p 1k",
        f"vn{tag} s{tag}n 0 dc {model.VCM} ac {acmag} 180{negative}",
        f"rn{tag} s{tag}n i{tag}n 1k",
        f"cpp{tag} o{tag}p 0 {model.PORT_LOAD}",
        f"cpn{tag} o{tag}n 0 {model.PORT_LOAD}",
    ]


def sweep(env, built, copies, name, start="4meg", stop="60meg"):
    """AC responses of many model filters in one run. copies maps a tag to (code, factors)."""
    body = []
    for tag, (code, factors) in copies.items():
        slice_model = built["fits"].at(code)
        body.append(model.filter_instance(tag, copy_nodes(tag), slice_model, built["extras"], factors))
        body += copy_sources(tag)
    control = [f"ac dec 400 {start} {stop}", "set wr_singlescale", "set wr_vecnames"]
    for tag in copies:
        control.append(f"let h{tag} = (v(o{tag}p) - v(o{tag}n)) / (v(i{tag}p) - v(i{tag}n))")
    control.append(f"wrdata {name}.dat " + " ".join(f"h{tag}" for tag in copies))
    control += ["let points = length(frequency)", "echo result ac_points $&points"]
    values = tb.run(env, name, model.model_deck(env, "model filters, ac responses", built["filter"], body, control))
    tb.need(values, ["ac_points"], name)
    table = measure.read_table(env["dir"] / f"{name}.dat", ["frequency"] + [f"h{tag}" for tag in copies])
    frequency = table["frequency"].real
    return {tag: measure.fit_bandpass(frequency, table[f"h{tag}"]) for tag in copies}


def code_sweep(env, built):
    fits = sweep(env, built, {f"c{code}": (code, None) for code in CODES}, "codes")
    return [fits[f"c{code}"] for code in CODES]


def codes(env):
    built = model.build(env)
    responses = code_sweep(env, built)
    rows = [[code, f"{fit.f0_hz / 1e6:.4f}", f"{fit.q:.4f}", f"{fit.gain_db:.4f}",
             f"{built['fits'].gm(code) * 1e6:.3f}"] for code, fit in zip(CODES, responses)]
    write_csv(f"model_codes_{env['corner']}.csv", ["code", "f0_mhz", "q", "gain_db", "slice_gm_us"], rows,
              note(env, "codes"))
    f0 = [fit.f0_hz / 1e6 for fit in responses]
    q = [fit.q for fit in responses]
    if np.any(np.diff(f0) <= 0):
        tb.fail("the model's f0 does not rise with every code")
    print(f"f0_code0_mhz = {f0[0]:.4f}")
    print(f"f0_code32_mhz = {f0[32]:.4f}")
    print(f"f0_code63_mhz = {f0[63]:.4f}")
    print(f"q_min = {min(q):.4f}")
    print(f"q_max = {max(q):.4f}")
    print(f"code_at_15mhz = {crossing(f0):.2f}")


def crossing(f0_mhz):
    """The code, between integers, at which the model's f0 reaches 15 MHz."""
    target = TARGET_HZ / 1e6
    if not f0_mhz[0] <= target <= f0_mhz[-1]:
        raise tb.BenchError(f"15 MHz lies outside the model's range {f0_mhz[0]:.3f} to {f0_mhz[-1]:.3f} MHz")
    return float(np.interp(target, f0_mhz, CODES))


def linearity(env):
    built = model.build(env)
    f0 = [fit.f0_hz / 1e6 for fit in code_sweep(env, built)]
    code = int(round(crossing(f0)))
    slice_model = built["fits"].at(code)

    body = []
    for index, amplitude in enumerate(AMPLITUDES_MVPP):
        body.append(model.filter_instance(f"a{index}", copy_nodes(f"a{index}"), slice_model, built["extras"]))
        # the differential peak is half the peak-to-peak swing
        body += copy_sources(f"a{index}", 0, amplitude / 2e3)
    stop = SETTLE + CYCLES / TARGET_HZ
    control = [
        # tight tolerances keep the numerical floor of the spectra below the harmonics
        "option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f"tran 0.1n {stop:.6e} 0 0.2n",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index in range(len(AMPLITUDES_MVPP)):
        control += [f"let in{index} = v(ia{index}p) - v(ia{index}n)",
                    f"let out{index} = v(oa{index}p) - v(oa{index}n)"]
    control.append("wrdata tones.dat " + " ".join(f"in{index} out{index}" for index in range(len(AMPLITUDES_MVPP))))
    control += ["let points = length(time)", "echo result tran_points $&points"]
    values = tb.run(env, "tones", model.model_deck(env, "model filters, tones at 15 MHz", built["filter"], body, control))
    tb.need(values, ["tran_points"], "tones")

    names = [f"{kind}{index}" for index in range(len(AMPLITUDES_MVPP)) for kind in ("in", "out")]
    table = measure.read_table(env["dir"] / "tones.dat", ["time"] + names)
    rows, hd3 = [], {}
    for index, amplitude in enumerate(AMPLITUDES_MVPP):
        tone_in = measure.tone(table["time"], table[f"in{index}"], TARGET_HZ, CYCLES)
        tone_out = measure.tone(table["time"], table[f"out{index}"], TARGET_HZ, CYCLES)
        gain = 20 * math.log10(tone_out.amplitude / tone_in.amplitude)
        rows.append([amplitude, f"{2e3 * tone_out.amplitude:.3f}", f"{gain:.4f}", f"{tone_out.hd3_dbc:.2f}"])
        hd3[amplitude] = tone_out.hd3_dbc
    write_csv(f"model_linearity_{env['corner']}.csv", ["input_mvpp", "output_mvpp", "gain_db", "hd3_dbc"], rows,
              note(env, f"linearity at code {code}, {CYCLES} periods after {SETTLE * 1e6:g} us"))
    print(f"code = {code}")
    print(f"hd3_100mvpp_dbc = {hd3[100]:.2f}")
    print(f"hd3_300mvpp_dbc = {hd3[300]:.2f}")


def slice_mismatch(env, count=MISMATCH_SLICES, code=model.COMPARED_CODE):
    """Gm at 15 MHz of count slices with their CMFBs on one bias and DAC, so that in a mismatch
    run only the slices differ. Returns the relative standard deviation."""
    lines = [
        f"{count} gm slices on one bias, gm at 15 MHz",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".param vdd={env['vdd']}",
        f".param code={code}",
        f"vsupply vdd 0 {env['vdd']}",
        f".include {model.DAC_CODE}",
        "xbias vdd 0 idac vbp vbpc vbn vbnc bias",
        f"vcm cm 0 {model.VCM}",
        "vin inp cm dc 0 ac 0.5",
        "ein inn cm cm inp 1",
    ]
    for index in range(count):
        lines += [
            f"xs{index} vdd 0 inp inn sp{index} sn{index} vbp vbpc vbnc vbn vc{index} gm_slice",
            f"vsp{index} sp{index} op{index} 0",
            f"vsn{index} sn{index} on{index} 0",
            f"xc{index} vdd 0 op{index} on{index} cm vc{index} vbp cmfb",
            f"cop{index} op{index} 0 1",
            f"con{index} on{index} 0 1",
            f"lh{index} op{index} on{index} 1k",
        ]
    control = [".control", "set num_threads=1", f"ac lin 1 {model.FREQUENCY} {model.FREQUENCY}"]
    for index in range(count):
        control += [f"let g{index} = mag(i(vsp{index}) - i(vsn{index}))", f"echo result g{index} $&g{index}"]
    values = tb.run(env, "slices", lines + control + ["rusage time", ".endc"])
    names = [f"g{index}" for index in range(count)]
    tb.need(values, names, "slices")
    gm = np.array([values[name] for name in names])
    if not np.all((gm > 1e-6) & (gm < 1e-3)):
        raise tb.BenchError(f"slices: gm out of range ({gm.min()} to {gm.max()} S)")
    return float(np.std(gm, ddof=1) / np.mean(gm))


def calibrated_code(gm_of_code, replica, threshold):
    """The first code whose replica Gm reaches the threshold, as the search ends; 63 when none
    does."""
    for code in CODES:
        if replica * gm_of_code(code) >= threshold:
            return code
    return CODES[-1]


def spread(env):
    built = model.build(env)
    sigma = slice_mismatch(env)
    f0 = [fit.f0_hz / 1e6 for fit in code_sweep(env, built)]
    target_code = crossing(f0)

    def gm_of_code(code):
        return built["fits"].gm(code)

    names = built["names"]
    generator = np.random.default_rng(SEED)
    draws = []
    for _ in range(DRAWS):
        filter_factors = 1 + sigma * generator.standard_normal(len(names))
        replica = 1 + sigma * generator.standard_normal(3)
        offset = COMPARATOR_SIGMA * generator.standard_normal()
        # the comparator trips when the step at its inputs passes alpha Vref plus its offset
        threshold = gm_of_code(target_code) * (1 + offset / (ALPHA * VREF))
        code = calibrated_code(gm_of_code, float(np.mean(replica)), threshold)
        draws.append((code, dict(zip(names, filter_factors)), float(np.mean(replica)), offset))

    copies = {f"d{index}": (code, factors) for index, (code, factors, _, _) in enumerate(draws)}
    responses = sweep(env, built, copies, "draws", "8meg", "30meg")
    rows, codes_found, f0_found = [], [], []
    for index, (code, _, replica, offset) in enumerate(draws):
        fit = responses[f"d{index}"]
        rows.append([index, code, f"{fit.f0_hz / 1e6:.4f}", f"{fit.q:.4f}", f"{replica:.5f}", f"{offset * 1e3:.3f}"])
        codes_found.append(code)
        f0_found.append(fit.f0_hz / 1e6)
    f0_found = np.array(f0_found)
    outside = int(np.sum((f0_found < LIMITS_MHZ[0]) | (f0_found > LIMITS_MHZ[1])))
    write_csv(f"model_spread_{env['dir'].name}.csv",
              ["draw", "code", "f0_mhz", "q", "replica_gm_factor", "comparator_offset_mv"], rows,
              note(env, f"spread, {DRAWS} draws of seed {SEED}, slice gm sigma {100 * sigma:.3f}% from "
                        f"{MISMATCH_SLICES} slices of this run, comparator offset sigma "
                        f"{COMPARATOR_SIGMA * 1e3:g} mV"))
    print(f"slice_sigma_pct = {100 * sigma:.4f}")
    print(f"target_code = {target_code:.2f}")
    print(f"code_min = {min(codes_found)}")
    print(f"code_max = {max(codes_found)}")
    print(f"f0_min_mhz = {f0_found.min():.4f}")
    print(f"f0_max_mhz = {f0_found.max():.4f}")
    print(f"f0_mean_mhz = {f0_found.mean():.4f}")
    print(f"f0_sd_mhz = {f0_found.std(ddof=1):.4f}")
    print(f"draws_outside = {outside}")


def main():
    records = {"codes": codes, "linearity": linearity, "spread": spread}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        tb.fail(f"usage: model_records.py {'|'.join(records)}")
    records[sys.argv[1]](tb.environment())


if __name__ == "__main__":
    tb.guarded(main)
