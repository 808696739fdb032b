#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import logic_check
from rfmeas import MeasurementError

PROJECT_ROOT = Path(__file__).resolve().parents[1]
RTL = PROJECT_ROOT / "rtl/lna_ctrl.sv"
COSIM_TOP = PROJECT_ROOT / "benches/logic_cosim.sv"
DECK = PROJECT_ROOT / "benches/logic.sp"
RESET_BENCH = PROJECT_ROOT / "benches/logic_reset.sv"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

SIMULATION_LIMIT = 600
RESET_COUNTS = ("unknowns", "high_in_reset", "mode_faults")


def note(text):
    print(text, file=sys.stderr)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not installed")
    return path


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{what} {path} is missing")
    return path


def run(command, folder, log_name, env=None):
    log = folder / log_name
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=SIMULATION_LIMIT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{Path(command[0]).name} ran past {SIMULATION_LIMIT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} failed with exit code "
                               f"{result.returncode}, see {log}")
    return result.stdout


# PART A: RTL IN ICARUS THROUGH D_COSIM, AROUND THE MODEL

def cosim_bench(folder, vdd, osdi):
    iverilog = tool("iverilog")
    ngspice = tool("ngspice")
    for source in (RTL, COSIM_TOP, DECK):
        existing(source, "bench source")
    existing(osdi, "compiled model")

    run([iverilog, "-g2012", "-s", "lna_ctrl_cosim", "-o", "lna_ctrl_cosim.vvp", RTL, COSIM_TOP],
        folder, "logic_iverilog.log")
    shutil.copyfile(osdi, folder / "lna.osdi")
    (folder / "logic_params.sp").write_text(f".param vdd = {vdd:g}\n")
    for stale in ("logic.txt", "logic_events.txt"):
        (folder / stale).unlink(missing_ok=True)

    # ngspice keeps its exit code at 0 after many errors: its log is read too
    run([ngspice, "-b", DECK], folder, "logic_ngspice.log")
    errors = [line for line in (folder / "logic_ngspice.log").read_text().splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise MeasurementError(f"ngspice: {errors[0].strip()}")
    return logic_check.check_run(folder / "logic.txt", folder / "logic_events.txt", vdd)


# PART B: RESET TEST OF THE SYNTHESISED NETLIST ON THE KIT'S CELL MODELS

def read_reset_counts(text, what):
    counts = {}
    for name in RESET_COUNTS:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{what}: no single '{name} = N' line")
        counts[name] = int(found[0])
    if not re.search(r"^reset test, reset by \w+, clock \w+ in reset: [1-9]\d* samples", text, re.M):
        raise MeasurementError(f"{what}: no samples reported")
    return counts


def reset_test(folder, root=PROJECT_ROOT):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    tool("yosys")
    if "PDK_ROOT" not in os.environ:
        raise MeasurementError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"], CELL_MODELS)
    cells = [existing(models / "sg13g2_udp.v", "cell model"),
             existing(models / "sg13g2_stdcell.v", "cell model")]
    bench = existing(root / RESET_BENCH.relative_to(PROJECT_ROOT), "bench source")

    synthesis = folder / "synth"
    result = subprocess.run(["sh", "scripts/synth_ctrl.sh", str(synthesis)], cwd=root,
                            capture_output=True, text=True, timeout=SIMULATION_LIMIT)
    (folder / "logic_synth.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"synthesis failed, see {folder / 'logic_synth.log'}")
    netlist = existing(synthesis / "lna_ctrl.v", "synthesised netlist")

    # Timing checks off: the kit's specify blocks hold no figures, and their notifiers
    # would turn an input that moves at a clock edge into an X of the bench's making
    run([iverilog, "-g2012", "-gno-specify", "-s", "lna_ctrl_reset_tb", "-o", "logic_reset.vvp",
         netlist, *cells, bench], folder, "logic_reset_iverilog.log")
    # Reset by RST_N with EN high, and by EN (power-down) with RST_N high
    totals = dict.fromkeys(RESET_COUNTS, 0)
    for pin, by_en in (("rst_n", 0), ("en", 1)):
        for clock in (0, 1):
            log_name = f"logic_reset_{pin}_clock{clock}.log"
            text = run([vvp, "-n", "logic_reset.vvp", f"+clock_in_reset={clock}",
                        f"+reset_by_en={by_en}"], folder, log_name)
            counts = read_reset_counts(text, log_name)
            for name in RESET_COUNTS:
                totals[name] += counts[name]
            for line in text.splitlines():
                if line.startswith(("unknown output", "output not low", "detector mode not",
                                    "replica mode not")):
                    note(f"FAIL reset test, reset by {pin.upper()}, clock "
                         f"{'running' if clock else 'stopped'}: {line}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench of lna_ctrl and its reset test")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--osdi", default="build/lna.osdi", help="compiled behavioural model")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no run folder: set SIGNOFF_DIR or give --dir")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        vdd = arguments.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasurementError("no supply: give --vdd or set SIGNOFF_VDD")
            vdd = float(os.environ["SIGNOFF_VDD"])
        osdi = Path(arguments.osdi)
        osdi = osdi if osdi.is_absolute() else PROJECT_ROOT / osdi

        results = cosim_bench(folder, vdd, osdi)
        with (folder / "logic_checks.txt").open("w") as log:
            for name, passed, text in results:
                log.write(f"{'OK  ' if passed else 'FAIL'} {name}: {text}\n")
                if not passed:
                    note(f"FAIL {name}: {text}")
        failed = sum(not passed for _, passed, _ in results)

        totals = reset_test(folder)
        failed += totals["high_in_reset"] + totals["mode_faults"]
    except MeasurementError as error:
        note(f"logic bench: {error}")
        return 1

    print(f"checks = {len(results)}")
    print(f"failures = {failed}")
    print(f"reset_unknowns = {totals['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
