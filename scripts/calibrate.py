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
TYPICAL_CORNER = "tt"
TYPICAL_VDD = 1.2
TYPICAL = ["--corner", TYPICAL_CORNER, "--samples", "0", "--at", f"vdd={TYPICAL_VDD:g}"]
CORE = "lna_core"
# The core current's nominal: the power bench's typical run without mismatch. Its file
# names every file that shapes that current with its digest, and the power bench's post
# line refuses it once one has changed.
CORE_NOMINAL = "design/core_nominal.json"
CORE_OUT = "build/calibrate_core"
CORE_SOURCES = ["benches/power.sp", "design/lna.sp", "design/ind_q10.sp", "design/lna_core.sp",
                "design/lna_det.sp", "design/lna_bias.sp", "design/lna_mux.sp",
                "design/lna_esd.sp", "layout/lna_core.py"]
# The test mode's pair rests on the typical pin ratio and detector step: the whole macro's
# netlist, its drawn core and the logic that switches the detector onto TEST (review H4).
TESTMODE_SOURCES = ["benches/testmode.sp", *CORE_SOURCES[1:], "rtl/lna_ctrl.sv"]


class CalibrationError(Exception):
    pass


def bench_post(config, bench, flag):
    """A bench's post line without its FLAG FILE pair: the windows stay in one place."""
    benches = [entry for entry in config.get("bench", []) if entry.get("name") == bench]
    if len(benches) != 1 or "post" not in benches[0]:
        raise CalibrationError(f"{CONFIG}: no single {bench} bench with a post line")
    words = shlex.split(benches[0]["post"])
    if words[1:3] != ["scripts/post.py", bench]:
        raise CalibrationError(f"{CONFIG}: the {bench} post line does not run post.py {bench}")
    if words.count(flag) != 1 or words.index(flag) + 1 >= len(words):
        raise CalibrationError(f"{CONFIG}: the {bench} post line names no single {flag} file")
    at = words.index(flag)
    return words[1:at] + words[at + 2:]


# the flag that names each bench's calibration file in its post line
POST_FLAGS = {"testmode": "--cal", "power": "--nominal"}


def testmode_post(config):
    return bench_post(config, "testmode", POST_FLAGS["testmode"])


def power_post(config):
    return bench_post(config, "power", POST_FLAGS["power"])


def typical_temperature(config, limits):
    """The typical corner's temperature, from the configuration or the file it includes."""
    corners = config.get("corner", []) + limits.get("corner", [])
    found = [corner for corner in corners if corner.get("name") == TYPICAL_CORNER]
    if len(found) != 1 or "temp" not in found[0]:
        raise CalibrationError(f"{CONFIG}: no single corner {TYPICAL_CORNER} with a temperature")
    return float(found[0]["temp"])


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


def commit(written):
    """HEAD, and whether files other than the calibrations were changed: make calibrate
    writes the test-mode pair just before the core's nominal."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    ours = {written, CALIBRATION, CORE_NOMINAL}
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not any(line.endswith(name) for name in ours)]
    return head + (" with uncommitted changes" if changed else "")


def typical_folder(out=OUT, bench="testmode"):
    base = ROOT / out / "spec" / bench
    folders = [path for path in base.glob(f"{TYPICAL_CORNER}*") if "sample" not in path.name]
    if len(folders) != 1:
        raise CalibrationError(f"{base}: {len(folders)} typical run folders, expected 1")
    return folders[0]


def typical_run(bench, out):
    """The bench's typical run without mismatch, and its run folder. The run's own post line
    reads the old calibration file and may fail on it once it is stale; the data files the
    run leaves are what count, and post.py fails without them."""
    simulation = subprocess.run(["signoff", "sim", CONFIG, bench, *TYPICAL, "--out", out], cwd=ROOT)
    if simulation.returncode:
        print(f"calibrate: signoff sim exited {simulation.returncode}; "
              "using the data files it left", file=sys.stderr)
    return typical_folder(out, bench)


def calibrate(bench, out, written, flag, made_by, extra):
    """Run BENCH at typical and let its own post line write WRITTEN with FLAG; EXTRA(config)
    gives the further words that the post line needs."""
    try:
        config = tomllib.loads((ROOT / CONFIG).read_text())
        arguments = bench_post(config, bench, POST_FLAGS[bench])
        netlist = core_netlist(config)
        revision = commit(written)
        more = extra(config)
        folder = typical_run(bench, out)
        run = f"{bench} bench, {folder.name}, no mismatch, {netlist}, commit {revision}"
        command = [sys.executable, *arguments, "--dir", str(folder), flag, written,
                   "--generated-by", made_by, "--run", run, *more]
    except (CalibrationError, OSError, KeyError, tomllib.TOMLDecodeError,
            subprocess.CalledProcessError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1
    return subprocess.run(command, cwd=ROOT).returncode


def core_nominal():
    """design/core_nominal.json from the power bench's typical run, with its post line."""
    def operating_point(config):
        limits = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
        return ["--corner", TYPICAL_CORNER, "--vdd", f"{TYPICAL_VDD:g}",
                "--temp", f"{typical_temperature(config, limits):g}", "--sources", *CORE_SOURCES]
    return calibrate("power", CORE_OUT, CORE_NOMINAL, "--write-nominal",
                     "make calibrate-core: scripts/calibrate.py core ran the power bench's post "
                     f"line from {CONFIG} with --write-nominal", operating_point)


def testmode_calibration():
    """design/testmode_cal.json from the testmode bench's typical run, with its post line."""
    return calibrate("testmode", OUT, CALIBRATION, "--write-cal",
                     "make calibrate: scripts/calibrate.py testmode ran the testmode bench's post "
                     f"line from {CONFIG} with --write-cal",
                     lambda config: ["--sources", *TESTMODE_SOURCES])


def main(argv=None):
    what = sys.argv[1:] if argv is None else argv
    jobs = {"testmode": testmode_calibration, "core": core_nominal}
    if len(what) != 1 or what[0] not in jobs:
        print("usage: calibrate.py testmode|core", file=sys.stderr)
        return 2
    return jobs[what[0]]()


if __name__ == "__main__":
    sys.exit(main())
