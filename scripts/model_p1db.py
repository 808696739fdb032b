#!/usr/bin/env python3
"""Records outside CI: the model's input P1dB in both gain modes at the locked corners.

The model runs with the parameters that the model bench fits at each corner (its
model_parameters.txt). One transient holds a copy of the model a power and mode; the
gain at a power is V(RF_OUT)/V(RF_IN) of the 2.44 GHz tone, and its change is read
against the model's .ac gain of the same mode. Transistor points (records/tone.sp, one
run a power and mode) are read against the transistors' .ac gain, which the model bench
prints at the same corner; their own P1dB is interpolated between the points.
"""
import argparse
import csv
import math
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import model_fit
import rfmeas
from rfmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("build/records")
CONFIG = "records/lna_records.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MODES = {"high": 1, "low": 0}          # GAIN at this multiple of VDD
F0 = 2.44e9
R_SOURCE = 50.0
POWERS = np.arange(-40.0, 5.0, 1.0)    # available dBm
SETTLE = 20e-9                         # the input network before the gain window
WINDOW = (SETTLE, SETTLE + 100 / F0)
# Transistor points: a few powers at every corner, both modes. 0 dBm brackets the
# low-gain P1dB, which the transistors do not reach by -5 dBm
POINT_CORNERS = CORNERS
POINT_POWERS = [-20.0, -10.0, -5.0, 0.0]
TABLE = ROOT / "records/model_p1db.csv"
POINTS_TABLE = ROOT / "records/model_p1db_points.csv"
PLOT = ROOT / "doc/plots/compression.png"


def emf(power_dbm):
    """Peak EMF behind 50 ohm for an available power."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (power_dbm / 10))


# MEASUREMENT

def p1db_dbm(powers, change_db):
    """The input power where the gain change from small signal first falls to -1 dB,
    by linear interpolation between the sweep's points; None if it never does."""
    return rfmeas.sweep_crossing(powers, -np.asarray(change_db, dtype=float), 1.0,
                                 "gain compressions (dB)")


def transistor_p1db(powers, change_db):
    """The transistors' P1dB from their tone points, interpolated between the two points
    that straddle -1 dB, and the points used; (None, text) if no point reaches -1 dB."""
    p1db = p1db_dbm(powers, change_db)
    if p1db is None:
        return None, f"above {powers[-1]:g} (no point at -1 dB)"
    k = next(k for k in range(1, len(powers)) if change_db[k] <= -1)
    return p1db, f"{powers[k - 1]:g} and {powers[k]:g}"


def change_at(powers, change_db, power):
    """The gain change at one power of the sweep, which must be one of its points."""
    matches = np.flatnonzero(np.abs(np.asarray(powers, dtype=float) - power) < 1e-6)
    if len(matches) != 1:
        raise MeasurementError(f"{power:g} dBm is not a point of the sweep")
    return float(np.asarray(change_db)[matches[0]])


# MODEL SWEEPS

def corner_conditions():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    found = {corner["name"]: (float(corner["vdd"]), float(corner["temp"]))
             for corner in config.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasurementError(f"{CONFIG}: no corner {', '.join(missing)}")
    return found


def read_parameters(path):
    return rfmeas.read_model_parameters(path, ("gm", "a_sig", "a_dc", "c_t_lo"))


def sweep_deck(osdi, parameters, vdd, temperature):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    lines, saves = [], []
    for mode, level in MODES.items():
        lines += [f"* {mode.upper()} GAIN: .ac copy, then one copy a power",
                  f"VA{mode} ea{mode} 0 dc 0 ac 1",
                  f"RA{mode} ea{mode} ina{mode} {R_SOURCE:g}",
                  f"CA{mode} outa{mode} 0 150f",
                  f"RTA{mode} ta{mode} 0 1meg",
                  f"NA{mode} vdd 0 ina{mode} outa{mode} ta{mode} 0 0 0 0 vdd g{mode} lna_fit",
                  f"VG{mode} g{mode} 0 {level * vdd:g}"]
        for index, power in enumerate(POWERS):
            name = f"{mode}{index}"
            lines += [f"V{name} e{name} 0 sin(0 {emf(power):.6g} {F0:g})",
                      f"R{name} e{name} in{name} {R_SOURCE:g}",
                      f"C{name} out{name} 0 150f",
                      f"RT{name} t{name} 0 1meg",
                      f"N{name} vdd 0 in{name} out{name} t{name} 0 0 0 0 vdd g{mode} lna_fit"]
            saves += [f"v(in{name})", f"v(out{name})"]
    ac_columns = " ".join(f"v(ina{mode}) v(outa{mode})" for mode in MODES)
    return f"""model power sweep at 2.44 GHz in both gain modes
.temp {temperature:g}
.model lna_fit lna_model {values}
VDD vdd 0 {vdd:g}
{chr(10).join(lines)}

.control
set num_threads=1
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 1 {F0:g} {F0:g}
wrdata sweep_ac.txt {ac_columns}
save {' '.join(saves)}
tran 5p {WINDOW[1]:.6g} 0 5p
wrdata sweep_tran.txt {' '.join(saves)}
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed, see {log}")


def model_sweep(folder, osdi, parameters, vdd, temperature):
    """Small-signal gain and the gain change at each power, per mode."""
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(folder, "sweep", sweep_deck(osdi, parameters, vdd, temperature))
    ac = rfmeas.read_wrdata(folder / "sweep_ac.txt")
    tran = rfmeas.read_wrdata(folder / "sweep_tran.txt", min_points=100)
    result = {}
    for mode in MODES:
        small = 20 * math.log10(abs(rfmeas.value_at(
            ac.scale, ac.column(f"v(outa{mode})") / ac.column(f"v(ina{mode})"), F0,
            f"{mode}-gain .ac")))
        gains = []
        for index in range(len(POWERS)):
            gains.append(rfmeas.voltage_gain_db(
                tran.scale, tran.column(f"v(in{mode}{index})"),
                tran.column(f"v(out{mode}{index})"), F0, *WINDOW))
        result[mode] = (small, np.array(gains))
    return result


# TRANSISTOR POINTS

def point_command(schematic, jobs, out):
    amplitudes = ",".join(f"{emf(power):.6g}" for power in POINT_POWERS)
    levels = ",".join(str(level) for level in sorted(MODES.values()))
    return (["signoff", "sim", CONFIG, "tone", "--corner", ",".join(POINT_CORNERS)]
            + (["--schematic"] if schematic else [])
            + ["--samples", "0", "--at", f"emf={amplitudes}", "--at", f"gain={levels}",
               "-j", str(jobs), "--out", str(out)])


def read_points(folders, missing=None):
    """Tone gains of the transistor runs in one or more run folders:
    {(corner, mode, power): gain_db}; each point must be in exactly one of them. With a
    list as missing, a point in none of them is put there instead of failing."""
    folders = [folders] if isinstance(folders, Path) else list(folders)
    points = {}
    for corner in POINT_CORNERS:
        for mode, level in MODES.items():
            for power in POINT_POWERS:
                runs = sorted(run for folder in folders for run in (folder / "spec" / "tone").glob(
                    f"{corner}_emf_{emf(power):.6g}_gain_{float(level)}*/tone_point.csv"))
                if not runs and missing is not None:
                    missing.append((corner, mode, power))
                    continue
                if len(runs) != 1:
                    raise MeasurementError(f"{', '.join(map(str, folders))}: {len(runs)} tone "
                                           f"runs at {corner}, {mode} gain, {power:g} dBm; "
                                           "need one")
                with runs[0].open() as stream:
                    header, values = list(csv.reader(stream))
                row = dict(zip(header, values))
                if abs(float(row["pin_dbm"]) - power) > 0.01:
                    raise MeasurementError(f"{runs[0]}: {row['pin_dbm']} dBm, not {power:g}")
                points[(corner, mode, power)] = float(row["gain_db"])
    return points


# RECORDS

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasurementError("not a git checkout: the record needs its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def write_table(path, comments, header, rows):
    with path.open("w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def plot(sweeps, points, small_transistor, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.6))
    colours = {"tt": "k", "ss_hot": "r", "ss_cold": "b", "ff_cold": "g"}
    for axis, mode in zip(axes, MODES):
        for corner in CORNERS:
            small, gains = sweeps[corner][mode]
            axis.plot(POWERS, gains - small, colours[corner] + "-", lw=1,
                      label=f"model {corner}")
            if points:
                present = [p for p in POINT_POWERS if (corner, mode, p) in points]
                axis.plot(present, [points[(corner, mode, p)] - small_transistor[corner][mode]
                                    for p in present],
                          colours[corner] + "o", fillstyle="none", ls="none",
                          label=f"transistors {corner}")
        axis.axhline(-1, color="0.5", lw=0.8, ls=":")
        axis.set_title(f"{mode} gain", fontsize=9)
        axis.set_xlabel("Input power (dBm, available)")
        axis.set_ylim(-4, 1)
        axis.grid(True, color="0.8")
    axes[0].set_ylabel("Gain change from .ac at 2.44 GHz (dB)")
    axes[1].legend(fontsize=6, loc="lower left", ncol=2)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", action="store_true",
                        help="fit and check on the schematic core (default: the drawn core, "
                             "extracted, as CI signs off)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fits", help="a model bench run folder to take the fits from "
                                       "(default: run the model bench at the four corners)")
    parser.add_argument("--points", help="tone run folders to take the transistor points "
                                         "from, separated by commas (default: run them)")
    parser.add_argument("--partial", action="store_true",
                        help="write the records with the transistor points that have run, "
                             "naming the ones that have not")
    arguments = parser.parse_args()
    started = time.time()
    out = ROOT / OUT / "p1db"
    out.mkdir(parents=True, exist_ok=True)
    commands = []

    if arguments.fits:
        fits = Path(arguments.fits)
        commands.append(f"model fits from the model bench's run in {fits}")
    else:
        fits = OUT / "p1db_fits"
        command = ["signoff", "sim", "signoff/lna.toml", "model", "--corner", ",".join(CORNERS),
                   "-j", str(arguments.jobs), "--out", str(fits)]
        command += ["--schematic"] if arguments.schematic else []
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / "fits.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"the model bench exited {result.returncode}; see "
                                   f"{out / 'fits.log'}")
        commands.append(" ".join(command))
    fits = ROOT / fits
    if arguments.points:
        points_folders = [Path(name) for name in arguments.points.split(",")]
        commands.append(f"transistor points from {', '.join(map(str, points_folders))}, runs "
                        "of: " + " ".join(point_command(arguments.schematic, arguments.jobs,
                                                        points_folders[0]))
                        + " (or a part of its corners and powers)")
    else:
        points_folders = [OUT / "p1db_points"]
        command = point_command(arguments.schematic, arguments.jobs, points_folders[0])
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / "points.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"the tone runs exited {result.returncode}; see "
                                   f"{out / 'points.log'}")
        commands.append(" ".join(command))
    points_folders = [ROOT / folder for folder in points_folders]

    osdi = out / "lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    conditions = corner_conditions()
    sweeps, transistor_small = {}, {}
    rows, curve_rows = [], []
    for corner in CORNERS:
        folder = fits / "spec" / "model" / corner
        parameters = read_parameters(folder / "model_parameters.txt")
        figures = model_fit.read_values(folder / "command.log",
                                        ["gain_transistor_db", "gain_lo_transistor_db"])
        transistor_small[corner] = {"high": figures["gain_transistor_db"],
                                    "low": figures["gain_lo_transistor_db"]}
        vdd, temperature = conditions[corner]
        sweeps[corner] = model_sweep(out / corner, osdi, parameters, vdd, temperature)
        for mode in MODES:
            small, gains = sweeps[corner][mode]
            change = gains - small
            p1db = p1db_dbm(POWERS, change)
            rows.append([corner, mode, f"{small:.3f}", f"{transistor_small[corner][mode]:.3f}",
                         "" if p1db is None else f"{p1db:.2f}",
                         f"{change[-1]:.3f}"])
            curve_rows += [[corner, mode, f"{p:g}", f"{g:.4f}", f"{c:.4f}"]
                           for p, g, c in zip(POWERS, gains, change)]

    not_run = [] if arguments.partial else None
    points = read_points(points_folders, not_run)
    point_rows = []
    for corner in POINT_CORNERS:
        for mode in MODES:
            small, gains = sweeps[corner][mode]
            changes = []
            powers = [power for power in POINT_POWERS if (corner, mode, power) in points]
            for power in powers:
                model_change = change_at(POWERS, gains - small, power)
                transistor_change = points[(corner, mode, power)] - transistor_small[corner][mode]
                changes.append(transistor_change)
                point_rows.append([corner, mode, f"{power:g}",
                                   f"{points[(corner, mode, power)]:.3f}",
                                   f"{transistor_change:.3f}",
                                   f"{points[(corner, mode, power)] - points[(corner, mode, powers[0])]:.3f}",
                                   f"{model_change:.3f}",
                                   f"{model_change - transistor_change:+.3f}"])
            if len(powers) < 2 or powers[0] != POINT_POWERS[0]:
                p1db, between = None, "too few points"
            else:
                p1db, between = transistor_p1db(powers, changes)
            row = next(r for r in rows if r[0] == corner and r[1] == mode)
            row += ["" if p1db is None else f"{p1db:.2f}", between]

    stamp = (f"made by scripts/model_p1db.py at commit {commit()}, "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}")
    core = "schematic core" if arguments.schematic else "extracted core"
    if not_run:
        commands.append("transistor points not run: " + ", ".join(
            f"{corner} {mode} {power:g} dBm" for corner, mode, power in not_run))
    comments = [stamp, f"runs: {'; '.join(commands)} ({core})",
                f"model gain: V(RF_OUT)/V(RF_IN) of a 2.44 GHz tone, {POWERS[0]:g} to "
                f"{POWERS[-1]:g} dBm in 1 dB steps, against the model's .ac gain of the mode"]
    write_table(TABLE, comments + [
        "p1db_dbm: available input power where the model's gain has fallen 1 dB; empty if "
        f"not reached by {POWERS[-1]:g} dBm; change_at_top_db: the change at {POWERS[-1]:g} dBm",
        "transistor_p1db_dbm: the transistors' P1dB, interpolated linearly in dB between "
        "the two tone points (dBm) named in transistor_p1db_between, against their .ac gain"],
        ["corner", "mode", "model_gain_db", "transistor_ac_gain_db", "p1db_dbm",
         "change_at_top_db", "transistor_p1db_dbm", "transistor_p1db_between"], rows)
    write_table(POINTS_TABLE, comments + [
        "transistor change: tone gain (records/tone.sp) less the transistors' .ac gain "
        "from the model bench at the same corner; transistor_change_from_first_db: less "
        f"the tone gain at {POINT_POWERS[0]:g} dBm instead"],
        ["corner", "mode", "pin_dbm", "transistor_gain_db", "transistor_change_db",
         "transistor_change_from_first_db", "model_change_db", "model_minus_transistor_db"],
        point_rows)
    write_table(ROOT / OUT / "model_p1db_curves.csv", comments,
                ["corner", "mode", "pin_dbm", "gain_db", "change_db"], curve_rows)
    plot(sweeps, points, transistor_small, PLOT)
    (ROOT / OUT / "model_p1db_run.txt").write_text(
        f"{stamp}, {(time.time() - started) / 60:.1f} min; {'; '.join(commands)}\n")
    for row in rows:
        print(", ".join(row))
    for row in point_rows:
        print(", ".join(row))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.CalledProcessError) as error:
        print(f"model p1db: {error}", file=sys.stderr)
        sys.exit(1)
