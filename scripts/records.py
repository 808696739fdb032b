#!/usr/bin/env python3
"""Records outside CI: frequency sweeps of the transistor amplifier at the locked corners."""
import argparse
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import rfmeas
from rfmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "records/lna_records.toml"
OUT = Path("build/records")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)


# SWEEP OF ONE RUN

def sweep_curves(folder):
    """Gain over the pin, S11 and NF against frequency from the sweep deck's files."""
    ac = rfmeas.read_wrdata(folder / "sweep_ac.txt", min_points=3)
    noise = rfmeas.read_wrdata(folder / "sweep_noise.txt", min_points=3)
    if ac.scale_name != "frequency" or noise.scale_name != "frequency":
        raise MeasurementError("sweep files must have frequency as their scale")
    if len(ac.scale) != len(noise.scale) or not np.allclose(ac.scale, noise.scale, rtol=1e-9):
        raise MeasurementError("the ac and noise sweeps have different frequencies")
    v_in = ac.column("v(rf_in)")
    v_out = ac.column("v(rf_out)")
    if v_in.dtype.kind != "c" or v_out.dtype.kind != "c":
        raise MeasurementError("the ac sweep must hold complex voltages")

    # The source EMF is 1 V, so v(rf_out) is H for the noise factor
    gain_db = 20 * np.log10(np.abs(v_out / v_in))
    s11_db = 20 * np.log10(np.abs(2 * v_in - 1))
    onoise = np.abs(noise.column("onoise_spectrum"))
    nf_db = np.array([rfmeas.noise_figure_db(n, abs(h)) for n, h in zip(onoise, v_out)])
    return ac.scale, gain_db, s11_db, nf_db


def sweep_post(arguments):
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise MeasurementError(f"run folder '{folder}' not found")
    frequency, gain_db, s11_db, nf_db = sweep_curves(folder)
    with (folder / "sweep.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "gain_db", "s11_db", "nf_db"])
        for row in zip(frequency, gain_db, s11_db, nf_db):
            writer.writerow([f"{value:.6g}" for value in row])

    peak = int(np.argmax(gain_db))
    least, _ = rfmeas.minimum_in_band(frequency, -s11_db, *BAND)
    worst_s11 = -least
    print(f"gain_db = {rfmeas.value_at(frequency, gain_db, F0, 'gain'):.4f}")
    print(f"nf_db = {rfmeas.value_at(frequency, nf_db, F0, 'nf'):.4f}")
    print(f"s11_db = {worst_s11:.4f}")
    print(f"peak_gain_db = {gain_db[peak]:.4f}")
    print(f"peak_ghz = {frequency[peak] / 1e9:.4f}")


# POWER SWEEPS OF ONE RUN

SOURCE_OHMS = 50.0
DETECTOR_OFF = (0.52e-6, 0.55e-6)
DETECTOR_ON = (0.60e-6, 0.625e-6)
TONE_WINDOW = (35e-9, 60e-9)
TWO_TONES = (2.43e9, 2.45e9)
TWO_TONE_WINDOW = 100e-9


def run_folder(arguments):
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise MeasurementError(f"run folder '{folder}' not found")
    return folder


def emf_amplitude():
    text = os.environ.get("SIGNOFF_EMF")
    if text is None:
        raise MeasurementError("SIGNOFF_EMF is not set: run with --at emf=AMPLITUDE")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_EMF = '{text}' is not a number") from None
    if not value > 0:
        raise MeasurementError(f"SIGNOFF_EMF = {value:g} must be positive")
    return value


def available_dbm(amplitude):
    """Available power of an EMF of this peak amplitude behind 50 ohm."""
    return 10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def emf_for_dbm(dbm):
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10)))


def waveforms(path, names):
    table = rfmeas.read_wrdata(path, min_points=4)
    if table.scale_name != "time":
        raise MeasurementError(f"{path}: scale is '{table.scale_name}', expected time")
    return table.scale, [np.real_if_close(table.column(name)) for name in names]


def report(folder, bench, figures):
    """Print the figures of one run and keep them in the run folder for the record."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    with (folder / f"{bench}_point.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(list(figures))
        writer.writerow([f"{value:.6g}" for value in figures.values()])


def detector_post(arguments):
    folder = run_folder(arguments)
    time, (v_in, v_out, v_test) = waveforms(folder / "tm.txt", ["v(rf_in)", "v(rf_out)", "v(test)"])
    v_off = rfmeas.window_mean(time, v_test, *DETECTOR_OFF, what="tone-off window")
    v_on = rfmeas.window_mean(time, v_test, *DETECTOR_ON, what="tone-on window")
    gain = rfmeas.voltage_gain_db(time, v_in, v_out, F0, *DETECTOR_ON)
    gain_tt, delta_v_tt = rfmeas.read_calibration(ROOT / "design" / "testmode_cal.json")
    figures = {"pin_dbm": available_dbm(emf_amplitude()), "gain_db": gain,
               "vtest_off_v": v_off, "vtest_on_v": v_on, "delta_v": v_on - v_off}
    if v_on - v_off > 0:
        figures["gain_inferred_db"] = rfmeas.inferred_gain_db(gain_tt, v_on - v_off, delta_v_tt)
    report(folder, "detector", figures)


def tone_post(arguments):
    folder = run_folder(arguments)
    time, (v_in, v_out) = waveforms(folder / "tone.txt", ["v(rf_in)", "v(rf_out)"])
    gain = rfmeas.voltage_gain_db(time, v_in, v_out, F0, *TONE_WINDOW)
    report(folder, "tone", {"pin_dbm": available_dbm(emf_amplitude()), "gain_db": gain})


def twotone_post(arguments):
    folder = run_folder(arguments)
    time, (v_out,) = waveforms(folder / "iip3.txt", ["v(rf_out)"])
    f1, f2 = TWO_TONES
    stop = time[-1]
    phasors = rfmeas.tone_phasors(time, v_out, [f1, f2, 2 * f1 - f2, 2 * f2 - f1],
                                  stop - TWO_TONE_WINDOW, stop)
    pin = available_dbm(emf_amplitude())
    iip3, low_dbc, high_dbc = rfmeas.iip3_dbm(pin, *phasors)
    report(folder, "twotone", {
        "pin_dbm": pin,
        "fundamental_dbv": rfmeas.amplitude_db(np.mean(np.abs(phasors[:2])), "fundamental"),
        "im3_dbv": rfmeas.amplitude_db(np.max(np.abs(phasors[2:])), "IM3"),
        "im3_dbc": max(low_dbc, high_dbc),
        "iip3_dbm": iip3})


# WHOLE RECORD

def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("not a git checkout: the record needs its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def write_run(name, command, started):
    """The line that names a record's run, kept beside its data for the datasheet."""
    run = (f"{' '.join(command)} at commit {commit()}, "
           f"{time.strftime('%Y-%m-%d', time.gmtime())}, {(time.time() - started) / 60:.1f} min")
    (ROOT / OUT / f"{name}_run.txt").write_text(run + "\n")
    print(run)


def sweep(arguments):
    out = ROOT / OUT / "sweep"
    started = time.time()
    command = ["signoff", "sim", CONFIG, "sweep", "--samples", "0", "-j", str(arguments.jobs),
               "--out", str(OUT / "sweep")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"signoff sim exited {result.returncode}; see {OUT}/sweep.log")
    for corner in CORNERS:
        source = out / "spec" / "sweep" / corner / "sweep.csv"
        if not source.is_file():
            raise MeasurementError(f"{source} missing: the corner did not run")
        (ROOT / OUT / f"sweep_{corner}.csv").write_text(source.read_text())
    write_run("sweep", command, started)


LEVELS = {"detector": [-40, -35, -25, -20], "tone": [-30, -20, -15, -10, -5], "twotone": [-30, -25, -20]}


def power_levels(arguments):
    """One transistor run a tone level at typical; the points that the model's curves are checked against."""
    name = arguments.bench
    levels = arguments.levels or LEVELS[name]
    amplitudes = ",".join(f"{emf_for_dbm(level):.6g}" for level in levels)
    out = OUT / name
    started = time.time()
    command = ["signoff", "sim", CONFIG, name, "--corner", "tt", "--samples", "0",
               "--at", f"emf={amplitudes}", "-j", str(arguments.jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"signoff sim exited {result.returncode}; see {OUT}/{name}.log")
    points = sorted((ROOT / out / "spec" / name).glob(f"*/{name}_point.csv"))
    if len(points) != len(levels):
        raise MeasurementError(f"{len(points)} of {len(levels)} {name} runs left their figures")
    rows = []
    for point in points:
        with point.open() as stream:
            header, values = list(csv.reader(stream))
        rows.append(dict(zip(header, values)))
    rows.sort(key=lambda row: float(row["pin_dbm"]))
    with (ROOT / OUT / f"{name}_points.csv").open("w", newline="") as stream:
        fields = list(dict.fromkeys(key for row in rows for key in row))
        writer = csv.DictWriter(stream, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)
    write_run(name, command, started)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("sweep-post", help="figures of one sweep run (signoff post line)")
    post.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    run = commands.add_parser("sweep", help="the sweep at the locked corners")
    run.add_argument("--jobs", type=int, default=2)
    for name, action in (("detector-post", "test pin of one tone level (signoff post line)"),
                         ("tone-post", "gain of one tone level (signoff post line)"),
                         ("twotone-post", "two-tone products of one level (signoff post line)")):
        post = commands.add_parser(name, help=action)
        post.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    levels = commands.add_parser("levels", help="transistor points of a power sweep at typical")
    levels.add_argument("bench", choices=sorted(LEVELS))
    levels.add_argument("--levels", type=float, nargs="+", help="available powers in dBm")
    levels.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    actions = {"sweep-post": sweep_post, "sweep": sweep, "detector-post": detector_post,
               "tone-post": tone_post, "twotone-post": twotone_post, "levels": power_levels}
    try:
        actions[arguments.command](arguments)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
