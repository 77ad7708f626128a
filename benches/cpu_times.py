import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def bench_times(run_folder):
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no bench runs to time")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds, runs, untimed = 0.0, 0, []
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = [float(value) for log in point.glob("*.log") for value in ANALYSIS.findall(log.read_text(errors="replace"))]
            if found:
                seconds += sum(found)
                runs += 1
            else:
                untimed.append(point.name)
        times[bench.name] = (seconds, runs, untimed)
    return times


def main():
    times = bench_times(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/firgmcal")
    print(f"{'bench':10} {'runs':>5} {'cpu_min':>8}")
    total = 0.0
    for bench, (seconds, runs, untimed) in times.items():
        total += seconds
        note = f"  no analysis time in {', '.join(untimed)}" if untimed else ""
        print(f"{bench:10} {runs:5d} {seconds / 60:8.2f}{note}")
    print(f"{'total':10} {'':5} {total / 60:8.2f}")


if __name__ == "__main__":
    main()
