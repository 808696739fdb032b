#!/usr/bin/env python3
"""Table of the figures that each bench printed in its typical-corner run."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROOT = Path(__file__).resolve().parents[1]


def run_folder(bench):
    base = ROOT / "build" / "signoff" / f"lna.sim.{bench}" / "spec" / bench
    folders = [path for path in base.glob("tt*") if "sample" not in path.name]
    if not folders:
        raise SystemExit(f"typical_table: no typical run of {bench} under {base}")
    return max(folders, key=lambda path: path.stat().st_mtime)


def figures(folder):
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and not match.group(1).startswith("m_"):
                found[match.group(1)] = float(match.group(2))
    return found


def main(benches):
    print(f"{'figure':<28} {'value':>12}   run")
    for bench in benches:
        folder = run_folder(bench)
        values = figures(folder)
        if not values:
            raise SystemExit(f"typical_table: {bench} printed no figure in {folder}")
        for name, value in values.items():
            print(f"{bench + '.' + name:<28} {value:>12.5g}   {folder.name}, schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
