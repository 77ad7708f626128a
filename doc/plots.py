"""Datasheet plots from a signoff run folder and the model records in doc/records.

python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/firgmcal)
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIZE = (5.0, 3.2)
DPI = 110


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log.read_text(errors="replace"))
    if not found:
        raise SystemExit(f"error: {log} prints no {name}")
    return float(found[-1])


def ac_response(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "cal" / corner
        code = int(printed(folder / "command.log", "code"))
        table = measure.read_table(folder / f"ac{code}.dat", ["frequency", "h"])
        axes.semilogx(table["frequency"].real / 1e6, 20 * np.log10(np.abs(table["h"])),
                      label=f"{corner}, code {code}")
    axes.set_xlim(2, 80)
    axes.set_xticks([2, 5, 10, 15, 20, 50, 80])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylim(-30, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def calibration(run, out):
    folder = run / "spec" / "cal" / "tt"
    table = measure.read_table(folder / "calibration.dat",
                               ["time", "repd", "v(done)"] + [f"v(code{i})" for i in range(6)])
    time_us = table["time"].real * 1e6
    vdd = float(table["v(done)"].real.max())
    code = sum((table[f"v(code{i})"].real > vdd / 2).astype(int) << i for i in range(6))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    top.plot(time_us, table["repd"].real, linewidth=0.6)
    top.set_ylabel("replica step (V)")
    top.grid(True, linewidth=0.3)
    bottom.step(time_us, code, where="post", label="code")
    bottom.plot(time_us, 64 * (table["v(done)"].real > vdd / 2), linewidth=0.8, label="done")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-2, 68)
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7, loc="lower right")
    top.set_xlim(0.5, time_us[-1])
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def records(name):
    path = ROOT / "doc" / "records" / name
    if not path.is_file():
        raise SystemExit(f"error: no record {path}")
    rows = list(csv.DictReader(line for line in path.read_text().splitlines()
                               if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"error: {path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except (TypeError, ValueError):
        raise SystemExit(f"error: {path} holds a row that is not numbers")


def tuning(out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    for corner in CORNERS:
        table = records(f"model_codes_{corner}.csv")
        top.plot(table["code"], table["f0_mhz"], label=corner)
        bottom.plot(table["code"], table["q"], label=corner)
    top.axhspan(14.25, 15.75, color="0.9")
    top.set_ylabel("f0 (MHz)")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def linearity(out):
    table = records("model_linearity_tt.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["input_mvpp"], table["hd3_dbc"], marker="o")
    axes.axhline(-35, color="0.5", linewidth=0.8)
    axes.set_xlabel("input (mVpp differential)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "firgmcal"
    if not run.is_dir():
        raise SystemExit(f"error: no run folder {run}")
    ac_response(run, ROOT / "doc" / "ac_response.png")
    calibration(run, ROOT / "doc" / "calibration.png")
    tuning(ROOT / "doc" / "tuning.png")
    linearity(ROOT / "doc" / "linearity.png")


if __name__ == "__main__":
    main()
