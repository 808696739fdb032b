#!/usr/bin/env python3
import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.signal import savgol_filter

DECK = Path(__file__).with_name("device_sweep.sp")
WIDTH = 10e-6  # as in the deck
SWEEP_STEP = 2e-3
CHECK_VGS = 0.6  # bias of the deck's AC point
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
DERIVATIVE_WINDOW = 15  # points, 28 mV
DENSITY_MIN = 0.5  # A/m, below this the table is of no use
COLUMNS = [
    "current_density_a_per_m",
    "vgs_v",
    "gm_over_id_per_v",
    "cgs_f_per_m",
    "cgd_f_per_m",
    "ft_hz",
    "g1_s_per_m",
    "g3_a_per_v3_m",
    "gamma_over_alpha",
]


class SweepError(RuntimeError):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SweepError(f"no ngspice set-up of the kit in {folder}")
    return folder


def read_columns(path):
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SweepError(f"{path.name} holds no data")
    values = np.array(rows, dtype=float)
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise SweepError(f"{path.name} is garbled")
    return {name: values[:, index] for index, name in enumerate(names)}


def run_ngspice():
    kit = kit_folder()
    with tempfile.TemporaryDirectory(prefix="device_sweep_") as folder:
        work = Path(folder)
        shutil.copy(kit / ".spiceinit", work / ".spiceinit")
        shutil.copy(DECK, work / DECK.name)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(
            ["ngspice", "-b", DECK.name],
            cwd=work,
            env=environment,
            capture_output=True,
            text=True,
            timeout=300,
        )
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise SweepError("ngspice failed:\n" + log[-2000:])
        return read_columns(work / "device_sweep_dc.dat"), read_columns(work / "device_sweep_ac.dat")


def device_table(dc, ac):
    vgs = dc["v-sweep"]
    current = dc["id"]
    if len(vgs) < 3 * DERIVATIVE_WINDOW or not np.allclose(np.diff(vgs), SWEEP_STEP, rtol=1e-3):
        raise SweepError("DC sweep has the wrong points")

    # Taylor coefficients of Id(Vgs)
    g1 = savgol_filter(current, DERIVATIVE_WINDOW, 5, deriv=1, delta=SWEEP_STEP)
    g3 = savgol_filter(current, DERIVATIVE_WINDOW, 5, deriv=3, delta=SWEEP_STEP) / 6

    # op capacitances must add up to the gate's AC capacitance
    check = np.argmin(abs(vgs - CHECK_VGS))
    op_total = dc["cgs_op"][check] + dc["cgd_op"][check]
    if abs(op_total / ac["cgg_ac"][0] - 1) > 0.02:
        raise SweepError(f"op gate capacitance {op_total:.3e} F differs from AC {ac['cgg_ac'][0]:.3e} F")

    keep = (current / WIDTH >= DENSITY_MIN) & (np.arange(len(vgs)) >= DERIVATIVE_WINDOW)
    keep &= np.arange(len(vgs)) < len(vgs) - DERIVATIVE_WINDOW
    if not np.any(keep):
        raise SweepError("the device never reaches the table's current density")
    mismatch = abs(g1[keep] / dc["gm_op"][keep] - 1)
    if mismatch.max() > 0.02:
        raise SweepError(f"dId/dVgs differs from the op gm by {mismatch.max():.1%}")

    table = {
        "current_density_a_per_m": current / WIDTH,
        "vgs_v": vgs,
        "gm_over_id_per_v": g1 / current,
        "cgs_f_per_m": dc["cgs_op"] / WIDTH,
        "cgd_f_per_m": dc["cgd_op"] / WIDTH,
        "ft_hz": dc["gm_op"] / (2 * np.pi * (dc["cgs_op"] + dc["cgd_op"])),
        "g1_s_per_m": g1 / WIDTH,
        "g3_a_per_v3_m": g3 / WIDTH,
        "gamma_over_alpha": dc["sid"] / (4 * BOLTZMANN * TEMPERATURE * dc["gm_op"]),
    }
    return {name: column[keep] for name, column in table.items()}


def write_table(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow([f"{value:.6e}" for value in row])


def main():
    parser = argparse.ArgumentParser(description="sg13_lv_nmos table for scripts/lna_size.py")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        table = device_table(*run_ngspice())
    except (SweepError, subprocess.TimeoutExpired, FileNotFoundError) as error:
        sys.exit(f"device_sweep: {error}")
    write_table(table, arguments.output)
    print(f"device_sweep: {len(table['vgs_v'])} rows written to {arguments.output}")


if __name__ == "__main__":
    main()
