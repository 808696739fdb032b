#!/usr/bin/env python3
import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

import rfmeas
from rfmeas import MeasurementError

PROJECT_ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
R_SOURCE = 50.0
TWO_TONES = (2.43e9, 2.45e9)
IM3 = (2 * TWO_TONES[0] - TWO_TONES[1], 2 * TWO_TONES[1] - TWO_TONES[0])
WINDOW = (20e-9, 120e-9)              # whole periods of every tone and product
SINGLE_POWERS = np.arange(-40.0, 1.0, 2.0)
TWO_TONE_POWERS = np.arange(-40.0, -9.0, 3.0)
DETECTOR_POWERS = np.arange(-40.0, -17.0, 2.0)
DETECTOR_OFF = (150e-9, 200e-9)
DETECTOR_ON = (350e-9, 400e-9)
DETECTOR_TONE = 200e-9
CALIBRATION_DBM = -30.0


def emf(power_dbm):
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (power_dbm / 10))


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MeasurementError(f"{name}: ngspice failed, see {folder / name}.log")


def deck(osdi, body, control):
    return f"""model record
.model lna_typ lna_model
VDD vdd 0 1.2
{body}
.control
set num_threads=1
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def write_csv(path, header, rows):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


# SMALL SIGNAL

def small_signal(folder, osdi):
    body = """VS src 0 dc 0 ac 1
RS src rf_in 50 noisy=0
CL rf_out 0 150f
RT test 0 1meg
N1 vdd 0 rf_in rf_out test 0 0 0 0 vdd vdd lna_typ"""
    control = """ac lin 181 2.0e9 2.9e9
wrdata ac.txt v(rf_in) v(rf_out)
noise v(rf_out) vs lin 181 2.0e9 2.9e9
setplot noise1
wrdata noise.txt onoise_spectrum"""
    run(folder, "small_signal", deck(osdi, body, control))
    ac = rfmeas.read_wrdata(folder / "ac.txt", min_points=181)
    noise = rfmeas.read_wrdata(folder / "noise.txt", min_points=181)
    rf_in, rf_out = ac.column("v(rf_in)"), ac.column("v(rf_out)")
    rows = []
    for frequency, pin, out in zip(ac.scale, rf_in, rf_out):
        onoise = abs(rfmeas.value_at(noise.scale, noise.column("onoise_spectrum"), frequency))
        rows.append((frequency, 20 * math.log10(abs(out / pin)),
                     20 * math.log10(abs(2 * pin - 1)),
                     rfmeas.noise_figure_db(onoise, abs(out), R_SOURCE)))
    return rows


# LARGE SIGNAL

def tone_runs(folder, osdi, name, powers, frequencies):
    """One model copy a power, all in one transient; output phasors at the frequencies."""
    lines, saves = [], []
    for index, power in enumerate(powers):
        amplitude = emf(power)
        previous = "0"
        for k, frequency in enumerate(frequencies):
            node = f"e{index}_{k}"
            lines.append(f"V{index}_{k} {node} {previous} sin(0 {amplitude:.6g} {frequency:g})")
            previous = node
        lines.append(f"RS{index} {previous} in{index} 50")
        lines.append(f"CL{index} out{index} 0 150f")
        lines.append(f"RT{index} t{index} 0 1meg")
        lines.append(f"N{index} vdd 0 in{index} out{index} t{index} 0 0 0 0 vdd vdd lna_typ")
        saves.append(f"v(out{index})")
    control = f"""save {' '.join(saves)}
tran 5p {WINDOW[1]:g} 0 5p
wrdata {name}.txt {' '.join(saves)}"""
    run(folder, name, deck(osdi, "\n".join(lines), control))
    table = rfmeas.read_wrdata(folder / f"{name}.txt", min_points=100)
    return table


def compression(folder, osdi):
    table = tone_runs(folder, osdi, "single_tone", SINGLE_POWERS, [F0])
    rows = []
    for index, power in enumerate(SINGLE_POWERS):
        phasor, = rfmeas.tone_phasors(table.scale, table.column(f"v(out{index})"), [F0], *WINDOW)
        rows.append([power, 20 * math.log10(abs(phasor))])
    for row in rows:
        row.append(row[1] - row[0] - (rows[0][1] - rows[0][0]))
    p1db = None
    for (p0, _, c0), (p1, _, c1) in zip(rows, rows[1:]):
        if c0 > -1 >= c1:
            p1db = p0 + (p1 - p0) * (-1 - c0) / (c1 - c0)
            break
    return rows, p1db


def intercept(folder, osdi):
    table = tone_runs(folder, osdi, "two_tone", TWO_TONE_POWERS, list(TWO_TONES))
    rows = []
    for index, power in enumerate(TWO_TONE_POWERS):
        tones = rfmeas.tone_phasors(table.scale, table.column(f"v(out{index})"),
                                    list(TWO_TONES) + list(IM3), *WINDOW)
        fundamental = 20 * math.log10(np.mean(np.abs(tones[:2])))
        third = 20 * math.log10(np.max(np.abs(tones[2:])))
        iip3 = rfmeas.iip3_dbm(power, *tones)[0]
        rows.append((power, fundamental, third, iip3))
    slope = np.polyfit([r[0] for r in rows[:4]], [r[2] for r in rows[:4]], 1)[0]
    return rows, slope


# DETECTOR

def detector(folder, osdi):
    lines, saves = [], []
    for index, power in enumerate(DETECTOR_POWERS):
        lines += [f"V{index} e{index} 0 sin(0 {emf(power):.6g} {F0:g} {DETECTOR_TONE:g})",
                  f"RS{index} e{index} in{index} 50",
                  f"CL{index} out{index} 0 150f",
                  f"RT{index} t{index} 0 1meg",
                  f"CT{index} t{index} 0 2p",
                  f"N{index} vdd 0 in{index} out{index} t{index} vdd 0 vdd 0 vdd vdd lna_typ"]
        saves += [f"v(in{index})", f"v(out{index})", f"v(t{index})"]
    control = f"""save {' '.join(saves)}
tran 10p {DETECTOR_ON[1]:g} 0 10p
wrdata detector.txt {' '.join(saves)}"""
    run(folder, "detector", deck(osdi, "\n".join(lines), control))
    table = rfmeas.read_wrdata(folder / "detector.txt", min_points=100)
    # The calibration pair is at the -30 dBm test tone; the square law carries it to
    # other powers
    _, delta_v_tt = rfmeas.read_calibration(PROJECT_ROOT / "design/testmode_cal.json")
    rows = []
    for index, power in enumerate(DETECTOR_POWERS):
        test = table.column(f"v(t{index})")
        step = (rfmeas.window_mean(table.scale, test, *DETECTOR_ON)
                - rfmeas.window_mean(table.scale, test, *DETECTOR_OFF))
        gain = rfmeas.voltage_gain_db(table.scale, table.column(f"v(in{index})"),
                                      table.column(f"v(out{index})"), F0,
                                      DETECTOR_ON[0], DETECTOR_ON[0] + 73 / F0)
        square_law = delta_v_tt * 10 ** ((power - CALIBRATION_DBM) / 10)
        rows.append((power, step, gain, square_law, 10 * math.log10(step / square_law)))
    return rows


def main():
    parser = argparse.ArgumentParser(
        description="records of the behavioural model at its typical defaults")
    parser.add_argument("--out", default="build/records", help="folder for the CSVs")
    arguments = parser.parse_args()
    folder = (PROJECT_ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "lna.osdi"
    subprocess.run(["openvaf", str(PROJECT_ROOT / "model/lna.va"), "-o", str(osdi)],
                   check=True, capture_output=True)

    ac = small_signal(folder, osdi)
    write_csv(folder / "model_ac.csv", ["frequency_hz", "gain_db", "s11_db", "nf_db"], ac)
    single, p1db = compression(folder, osdi)
    write_csv(folder / "model_compression.csv",
              ["pin_dbm", "vout_dbv", "gain_change_db"], single)
    two, slope = intercept(folder, osdi)
    write_csv(folder / "model_two_tone.csv",
              ["pin_dbm_each", "fundamental_dbv", "im3_dbv", "iip3_dbm"], two)
    det = detector(folder, osdi)
    write_csv(folder / "model_detector.csv",
              ["pin_dbm", "test_step_v", "gain_db", "square_law_step_v", "step_error_db"], det)

    at = min(ac, key=lambda row: abs(row[0] - F0))
    band = [row for row in ac if 2.40e9 - 1 <= row[0] <= 2.48e9 + 1]
    calibration = min(det, key=lambda row: abs(row[0] - CALIBRATION_DBM))
    lines = [
        "model records at the defaults of model/lna.va (typical fit), 1.2 V, 27 C",
        f"gain at 2.44 GHz {at[1]:.2f} dB, S11 worst 2.40-2.48 GHz "
        f"{max(row[2] for row in band):.2f} dB, NF at 2.44 GHz {at[3]:.2f} dB",
        "P1dB (input) " + (f"{p1db:.1f} dBm" if p1db is not None else
                           f"not reached: the gain changes by {single[-1][2]:+.2f} dB at "
                           f"{single[-1][0]:.0f} dBm"),
        f"IM3 slope {slope:.2f} dB/dB from {TWO_TONE_POWERS[0]:.0f} to "
        f"{TWO_TONE_POWERS[3]:.0f} dBm; IIP3 {two[0][3]:.1f} dBm at {two[0][0]:.0f} dBm a tone",
        f"detector: TEST step {1e3 * calibration[1]:.2f} mV at {CALIBRATION_DBM:.0f} dBm "
        f"against {1e3 * calibration[3]:.2f} mV of the transistor calibration "
        f"(design/testmode_cal.json), {calibration[4]:+.2f} dB; from "
        f"{DETECTOR_POWERS[0]:.0f} to {DETECTOR_POWERS[-1]:.0f} dBm the step stays within "
        f"{min(r[4] for r in det):+.2f} to {max(r[4] for r in det):+.2f} dB of that point's "
        "square law",
    ]
    (folder / "model_records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.CalledProcessError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
