import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def span(folder):
    """Seconds from the first file written in a run folder to the last. Each run is one process
    on one thread, so this counts the operating points that the analysis time leaves out."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else 0.0


def bench_times(run_folder):
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no bench runs to time")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        analysis, spans, runs, untimed = 0.0, 0.0, 0, []
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs += 1
            spans += span(point)
            found = [float(value) for log in point.glob("*.log") for value in ANALYSIS.findall(log.read_text(errors="replace"))]
            if found:
                analysis += sum(found)
            else:
                untimed.append(point.name)
        times[bench.name] = (analysis, spans, runs, untimed)
    return times


def main():
    times = bench_times(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/firgmcal")
    print(f"{'bench':10} {'runs':>5} {'run_min':>8} {'analysis_min':>13}")
    total_analysis, total_span = 0.0, 0.0
    for bench, (analysis, spans, runs, untimed) in times.items():
        total_analysis += analysis
        total_span += spans
        note = f"  no ngspice analysis time in {', '.join(untimed)}" if untimed else ""
        print(f"{bench:10} {runs:5d} {spans / 60:8.2f} {analysis / 60:13.2f}{note}")
    print(f"{'total':10} {'':5} {total_span / 60:8.2f} {total_analysis / 60:13.2f}")


if __name__ == "__main__":
    main()
