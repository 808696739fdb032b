#!/usr/bin/env python3
"""Datasheet curves from the records in build/records (make records first)."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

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


PLOTS_BY_NAME = {"frequency": frequency_plot}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(PLOTS_BY_NAME))
    arguments = parser.parse_args()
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
