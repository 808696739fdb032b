#!/usr/bin/env python3
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lna.toml"
CALIBRATION = "design/testmode_cal.json"
OUT = "build/calibrate"
TYPICAL = ["--corner", "tt", "--samples", "0", "--at", "vdd=1.2"]
CORE = "lna_core"


class CalibrationError(Exception):
    pass


def testmode_post(config):
    """The testmode bench's post line without its --cal: the windows stay in one place."""
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "testmode"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise CalibrationError(f"{CONFIG}: no single testmode bench with a post line")
    words = shlex.split(benches[0]["post"])
    if words[1:3] != ["scripts/post.py", "testmode"]:
        raise CalibrationError(f"{CONFIG}: the testmode post line does not run post.py testmode")
    if words.count("--cal") != 1 or words.index("--cal") + 1 >= len(words):
        raise CalibrationError(f"{CONFIG}: the testmode post line names no single --cal file")
    at = words.index("--cal")
    return words[1:at] + words[at + 2:]


def core_netlist(config):
    """What the runs simulate for the core: its extraction once it has a layout."""
    library = config.get("library", {})
    layout = library.get("layout", "") if CORE in library.get("cells", []) else ""
    for cell in config.get("cell", []):
        if cell.get("name") == CORE and "layout" in cell:
            layout = cell["layout"]
    if not layout:
        return f"{CORE} schematic"
    return f"{CORE} extracted from {layout.replace('{cell}', CORE)}"


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith(CALIBRATION)]
    return head + (" with uncommitted changes" if changed else "")


def typical_folder():
    base = ROOT / OUT / "spec" / "testmode"
    folders = [path for path in base.glob("tt*") if "sample" not in path.name]
    if len(folders) != 1:
        raise CalibrationError(f"{base}: {len(folders)} typical run folders, expected 1")
    return folders[0]


def main():
    try:
        config = tomllib.loads((ROOT / CONFIG).read_text())
        arguments = testmode_post(config)
        netlist = core_netlist(config)
        revision = commit()
        # The run's own post line reads the old calibration and may fail on it; the
        # data file it leaves is what counts, and post.py fails without it.
        simulation = subprocess.run(["signoff", "sim", CONFIG, "testmode", *TYPICAL,
                                     "--out", OUT], cwd=ROOT)
        if simulation.returncode:
            print(f"calibrate: signoff sim exited {simulation.returncode}; "
                  "using the data file it left", file=sys.stderr)
        folder = typical_folder()
        run = f"testmode bench, {folder.name}, no mismatch, {netlist}, commit {revision}"
        made_by = ("make calibrate: scripts/calibrate.py ran the testmode bench's post line "
                   f"from {CONFIG} with --write-cal")
        command = [sys.executable, *arguments, "--dir", str(folder), "--write-cal", CALIBRATION,
                   "--generated-by", made_by, "--run", run]
    except (CalibrationError, OSError, tomllib.TOMLDecodeError,
            subprocess.CalledProcessError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
