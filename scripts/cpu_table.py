#!/usr/bin/env python3
"""CPU table of a whole sign-off run, from its run folders: time and time points a run."""
import re
import subprocess
import sys
from pathlib import Path

ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def run_seconds(log):
    # run.log is created when ngspice starts and last written when it ends
    born, modified = subprocess.run(["stat", "-c", "%W %Y", str(log)], capture_output=True,
                                    text=True, check=True).stdout.split()
    if int(born) <= 0:
        raise SystemExit(f"cpu_table: the file system gives no creation time for {log}")
    return int(modified) - int(born)


def bench_runs(spec):
    benches = {}
    for log in sorted(spec.glob("*/*/run.log")):
        rows = [int(count) for count in ROWS.findall(log.read_text(errors="replace"))]
        benches.setdefault(log.parent.parent.name, []).append((run_seconds(log), sum(rows)))
    # A command bench (model, logic, flow) runs its own tools one after another on one
    # core; its command.log spans the whole run, and its time points are not counted
    for log in sorted(spec.glob("*/*/command.log")):
        benches.setdefault(log.parent.parent.name, []).append((run_seconds(log), None))
    return benches


def main(argv):
    out = Path(argv[0]) if argv else Path("build/signoff/lna")
    spec = out / "spec"
    if not spec.is_dir():
        raise SystemExit(f"cpu_table: no run folders under {spec}")
    benches = bench_runs(spec)
    for fault in sorted((out / "faults").glob("*/run/spec")):
        for bench, runs in bench_runs(fault).items():
            benches.setdefault(f"fault {fault.parent.parent.name} ({bench})", []).extend(runs)

    print("| bench | runs | s a run (mean, max) | time points a run | ms a time point | CPU-min |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for bench, runs in benches.items():
        seconds = [run[0] for run in runs]
        cpu = sum(seconds) / 60
        total += cpu
        if any(run[1] is None for run in runs):
            points_text, per_point_text = "command", ""
        else:
            points = [run[1] for run in runs]
            per_point = 1e3 * sum(seconds) / sum(points) if sum(points) else float("nan")
            points_text, per_point_text = f"{sum(points) / len(runs):.0f}", f"{per_point:.2g}"
        print(f"| {bench} | {len(runs)} | {sum(seconds) / len(runs):.0f}, {max(seconds)} | "
              f"{points_text} | {per_point_text} | {cpu:.1f} |")
    print(f"| all | {sum(len(runs) for runs in benches.values())} | | | | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
