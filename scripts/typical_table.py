#!/usr/bin/env python3
"""Table of the figures that each bench printed in its typical-corner run."""
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "typical"


def run_folder(bench):
    base = RUNS / bench / "spec" / bench
    folders = [path for path in base.glob("tt*") if "sample" not in path.name]
    if len(folders) != 1:
        raise SystemExit(f"typical_table: {len(folders)} typical runs of {bench} under {base}")
    return folders[0]


def exit_code(bench):
    path = RUNS / f"{bench}.rc"
    try:
        return int(path.read_text())
    except (OSError, ValueError):
        raise SystemExit(f"typical_table: no exit code of {bench} in {path}") from None


def netlists(bench):
    # values.csv says for each row whether the run simulated schematics or extractions
    path = RUNS / bench / "spec" / "values.csv"
    if not path.exists():
        return "netlist not recorded"
    with path.open() as stream:
        kinds = sorted({row["netlist"] for row in csv.DictReader(stream) if row.get("netlist")})
    return ", ".join(kinds) or "netlist not recorded"


def figures(folder):
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and not match.group(1).startswith("m_"):
                found[match.group(1)] = float(match.group(2))
    return found


def main(benches):
    failed = [bench for bench in benches if exit_code(bench) != 0]
    print(f"{'figure':<28} {'value':>12}   run")
    for bench in benches:
        if bench in failed:
            continue
        folder = run_folder(bench)
        values = figures(folder)
        if not values:
            raise SystemExit(f"typical_table: {bench} printed no figure in {folder}")
        source = netlists(bench)
        for name, value in values.items():
            print(f"{bench + '.' + name:<28} {value:>12.5g}   {folder.name}, {source}")
    for bench in failed:
        log = RUNS / f"{bench}.log"
        print(f"\n{bench}: signoff sim exited {exit_code(bench)}; {log}:", file=sys.stderr)
        print(log.read_text(errors="replace") if log.exists() else "(no log)", file=sys.stderr)
    if failed:
        print(f"typical_table: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
