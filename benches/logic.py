import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_logic.sv"
TOOLS = ["iverilog", "vvp"]

BENCH = "cal_logic_tb"
RESET = "cal_logic_reset_tb"
BENCH_SUMMARY = re.compile(rf"{BENCH}: (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(rf"{RESET}: (\d+) samples, (\d+) unknown outputs")


class LogicError(Exception):
    pass


def summary(text, top, pattern, marker):
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if line.startswith(f"{top}:")]
    if not found:
        raise LogicError(f"{top} printed no summary line")
    if len(found) > 1:
        raise LogicError(f"{top} printed {len(found)} summary lines")
    match = pattern.fullmatch(found[0])
    if not match:
        raise LogicError(f"{top} printed a garbled summary line: {found[0]!r}")
    total, count = int(match.group(1)), int(match.group(2))
    if total == 0:
        raise LogicError(f"{top} checked nothing")
    if count > total:
        raise LogicError(f"{top} counts more misses than checks: {found[0]!r}")

    # every miss is also printed on a line of its own
    listed = sum(line.startswith(f"{marker} ") for line in lines)
    if listed != count:
        raise LogicError(f"{top} counts {count} but lists {listed} {marker} lines")
    return count


def bench_failures(text):
    return summary(text, BENCH, BENCH_SUMMARY, "FAIL")


def reset_unknowns(text):
    return summary(text, RESET, RESET_SUMMARY, "UNKNOWN")


def figures(bench_text, reset_text):
    return {"failures": bench_failures(bench_text), "reset_unknowns": reset_unknowns(reset_text)}


def simulate(top, folder):
    source = ROOT / "tb" / f"{top}.sv"
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog exited {compiled.returncode} on {top}: {compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited {ran.returncode} on {top}, see {log}")
    return ran.stdout


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"missing tool: {', '.join(missing)}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    bench_text = simulate(BENCH, folder)
    reset_text = simulate(RESET, folder)
    values = figures(bench_text, reset_text)

    for text, top in ((bench_text, BENCH), (reset_text, RESET)):
        print(next(line for line in text.splitlines() if line.startswith(f"{top}:")))
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
