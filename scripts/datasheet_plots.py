#!/usr/bin/env python3
"""Datasheet curves from the records in build/records (make records first)."""
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import rfmeas

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "build" / "records"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STYLE = {"tt": "k-", "ss_hot": "r--", "ss_cold": "b-.", "ff_cold": "g:"}


class RecordError(Exception):
    pass


def read_csv(path, columns):
    if not path.is_file():
        raise RecordError(f"{path} missing: run the record's make target first")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise RecordError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in columns}
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None


def run_line(name):
    path = RECORDS / f"{name}_run.txt"
    if not path.is_file():
        raise RecordError(f"{path} missing: the record names no run")
    return path.read_text().strip()


# GAIN, S11 AND NF AGAINST FREQUENCY

def frequency_plot():
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 6.5), sharex=True)
    for corner in CORNERS:
        data = read_csv(RECORDS / f"sweep_{corner}.csv", ["frequency_hz", "gain_db", "s11_db", "nf_db"])
        ghz = [value / 1e9 for value in data["frequency_hz"]]
        for axis, key in zip(axes, ["gain_db", "s11_db", "nf_db"]):
            axis.plot(ghz, data[key], STYLE[corner], label=corner)
    for axis, label in zip(axes, ["Gain (dB)", "S11 (dB)", "NF (dB)"]):
        axis.set_ylabel(label)
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.grid(True, color="0.8")
    axes[0].axhline(12, color="0.4", lw=0.8)
    axes[1].axhline(-8, color="0.4", lw=0.8)
    axes[2].axhline(4.5, color="0.4", lw=0.8)
    axes[0].legend(fontsize=8, ncol=2)
    axes[2].set_xlabel("Frequency (GHz)")
    axes[0].set_title("Transistors, core extracted; 50 ohm source, 150 fF load", fontsize=9)
    figure.tight_layout()
    return figure, run_line("sweep")


# COMPRESSION AND TWO TONES AGAINST INPUT POWER

def power_plot():
    compression = read_csv(RECORDS / "model_compression.csv", ["pin_dbm", "gain_change_db"])
    model_ac = read_csv(RECORDS / "model_ac.csv", ["frequency_hz", "gain_db"])
    two_tone = read_csv(RECORDS / "model_two_tone.csv", ["pin_dbm_each", "fundamental_dbv", "im3_dbv"])
    tone = read_csv(RECORDS / "tone_points.csv", ["pin_dbm", "gain_db"])
    twotone = read_csv(RECORDS / "twotone_points.csv", ["pin_dbm", "fundamental_dbv", "im3_dbv"])
    small = model_ac["gain_db"][min(range(len(model_ac["frequency_hz"])),
                                    key=lambda index: abs(model_ac["frequency_hz"][index] - 2.44e9))]

    figure, (gain_axis, tone_axis) = plt.subplots(2, 1, figsize=(5.5, 6.0))
    gain_axis.plot(compression["pin_dbm"], [small + change for change in compression["gain_change_db"]],
                   "k-", label="model")
    gain_axis.plot(tone["pin_dbm"], tone["gain_db"], "ro", label="transistors")
    gain_axis.set_ylabel("Gain of one tone (dB)")
    gain_axis.set_xlabel("Available input power (dBm)")
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, color="0.8")

    tone_axis.plot(two_tone["pin_dbm_each"], two_tone["fundamental_dbv"], "k-", label="model, tone")
    tone_axis.plot(two_tone["pin_dbm_each"], two_tone["im3_dbv"], "k--", label="model, IM3")
    tone_axis.plot(twotone["pin_dbm"], twotone["fundamental_dbv"], "ro", label="transistors, tone")
    tone_axis.plot(twotone["pin_dbm"], twotone["im3_dbv"], "bs", label="transistors, IM3")
    tone_axis.set_ylabel("Output at RF_OUT (dBV)")
    tone_axis.set_xlabel("Available power a tone, 2.43 and 2.45 GHz (dBm)")
    tone_axis.legend(fontsize=8)
    tone_axis.grid(True, color="0.8")
    gain_axis.set_title("tt, 1.2 V, 27 C; transistors with the core extracted", fontsize=9)
    figure.tight_layout()
    return figure, "; ".join([run_line("model"), run_line("tone"), run_line("twotone")])


# DETECTOR TRANSFER

def detector_plot():
    model = read_csv(RECORDS / "model_detector.csv", ["pin_dbm", "test_step_v"])
    points = read_csv(RECORDS / "detector_points.csv", ["pin_dbm", "delta_v"])
    calibration = json.loads((ROOT / "design" / "testmode_cal.json").read_text())
    step_tt = float(calibration["delta_v_tt"])
    power = [-42 + index for index in range(26)]
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    axis.semilogy(power, [1e3 * step_tt * 10 ** ((level + 30) / 10) for level in power], "0.6",
                  lw=3, label="square law through the calibration")
    axis.semilogy(model["pin_dbm"], [1e3 * value for value in model["test_step_v"]], "k-",
                  label="model")
    axis.semilogy(points["pin_dbm"] + [-30], [1e3 * value for value in points["delta_v"]]
                  + [1e3 * step_tt], "ro", label="transistors")
    axis.set_xlabel("Available tone power at RF_IN, 2.44 GHz (dBm)")
    axis.set_ylabel("Step at TEST, V_on - V_off (mV)")
    axis.set_title("Test mode, tt, 1.2 V, 27 C", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", color="0.85")
    figure.tight_layout()
    return figure, "; ".join([run_line("model"), run_line("detector"), calibration["run"]])


# WAKE-UP FROM POWER-DOWN
# The powerdown bench's first pass (no tone) at each locked corner of a sign-off run

SIGNOFF = ROOT / "build" / "signoff" / "lna"


def wakeup_plot():
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    for corner in CORNERS:
        folder = SIGNOFF / "spec" / "powerdown" / corner
        wake = folder / "pd_wake.txt"
        windows = folder / "powerdown_windows.txt"
        if not wake.is_file() or not windows.is_file():
            raise RecordError(f"{wake} or its timeline is missing: run signoff run first")
        rise = [float(line.split()[1]) * 1e-9 for line in windows.read_text().splitlines()
                if line.startswith("en_rise ")]
        if len(rise) != 1:
            raise RecordError(f"{windows}: no single en_rise line")
        lines = wake.read_text().splitlines()
        names = lines[0].split()
        if "time" not in names or "i_ls" not in names:
            raise RecordError(f"{wake}: no time and i_ls columns")
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
        time = [row[names.index("time")] - rise[0] for row in rows]
        core = [row[names.index("i_ls")] for row in rows]
        shown = [(1e6 * t, 1e3 * i) for t, i in zip(time, core) if -0.2e-6 <= t <= 2.2e-6]
        axis.plot(*zip(*shown), STYLE[corner], label=corner)
    axis.axvline(2.0, color="0.4", lw=0.8)
    axis.set_xlim(-0.2, 2.2)
    axis.set_xlabel("Time after EN rises (us)")
    axis.set_ylabel("Core current, across Ls (mA)")
    axis.set_title("Wake-up after 5.5 us off, supply up, clock stopped", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, color="0.85")
    figure.tight_layout()
    return figure, f"powerdown bench runs in {SIGNOFF}"


# GAIN STEP AGAINST FREQUENCY
# The sparam bench's .ac in high and in low gain at each locked corner of the sign-off run

def band_gain_db(path):
    if not path.is_file():
        raise RecordError(f"{path} missing: run signoff run first")
    try:
        table = rfmeas.read_wrdata(path, min_points=2)
        ratio = table.column("v(rf_out)") / table.column("v(rf_in)")
    except rfmeas.MeasurementError as error:
        raise RecordError(str(error)) from None
    return table.scale, 20 * np.log10(np.abs(ratio))


def gainstep_plot():
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for corner in CORNERS:
        folder = SIGNOFF / "spec" / "sparam" / corner
        frequency, high = band_gain_db(folder / "band_hi.txt")
        frequency_lo, low = band_gain_db(folder / "band_lo.txt")
        if not np.array_equal(frequency, frequency_lo):
            raise RecordError(f"{folder}: the two modes' frequencies differ")
        ghz = frequency / 1e9
        axes[0].plot(ghz, high, STYLE[corner], label=corner)
        axes[0].plot(ghz, low, STYLE[corner])
        axes[1].plot(ghz, high - low, STYLE[corner], label=corner)
    for axis in axes:
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.grid(True, color="0.8")
    for limit in (10, 14):
        axes[1].axhline(limit, color="0.4", lw=0.8)
    axes[0].set_ylabel("Gain, GAIN = 1 and 0 (dB)")
    axes[1].set_ylabel("Gain step (dB)")
    axes[1].set_xlabel("Frequency (GHz)")
    axes[0].legend(fontsize=8, ncol=2)
    axes[0].set_title("Transistors, core extracted; 50 ohm source, 150 fF load", fontsize=9)
    figure.tight_layout()
    return figure, f"sparam bench runs in {SIGNOFF}"


PLOTS_BY_NAME = {"frequency": frequency_plot, "power": power_plot, "detector": detector_plot,
                 "wakeup": wakeup_plot, "gainstep": gainstep_plot}


def main():
    global SIGNOFF
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(PLOTS_BY_NAME))
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="run folder of signoff run signoff/lna.toml, for the wake-up and gain-step plots")
    arguments = parser.parse_args()
    SIGNOFF = arguments.signoff.resolve()
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        for name in arguments.names:
            if name not in PLOTS_BY_NAME:
                raise RecordError(f"no plot named {name}")
            figure, run = PLOTS_BY_NAME[name]()
            figure.savefig(PLOTS / f"{name}.png", dpi=90)
            plt.close(figure)
            print(f"doc/plots/{name}.png from: {run}")
    except RecordError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
