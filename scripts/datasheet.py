#!/usr/bin/env python3
"""Fill the generated sections of doc/datasheet.rst from a sign-off run and the records."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.rst"
RECORDS = ROOT / "build" / "records"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# Row of the sign-off run, parameter, condition, unit, source
CHARACTERISTICS = [
    ("gain", "Voltage gain at 2.44 GHz, RF_OUT over RF_IN", ".ac", "dB", "extracted"),
    ("nf", "Noise figure at 2.44 GHz", ".noise", "dB", "extracted"),
    ("s11", "S11, worst from 2.40 to 2.48 GHz", ".ac", "dB", "extracted"),
    ("iip3", "Input third-order intercept", "two -35 dBm tones, 2.43 and 2.45 GHz", "dBm",
     "extracted"),
    ("stability", "Least Edwards-Sinsky mu, 0.1 to 10 GHz", ".ac, two-port", "", "extracted"),
    ("whole", "Gain of a -30 dBm tone, whole circuit", "transient, logic as kit cells", "dB",
     "extracted"),
    ("power", "Supply power, normal mode", "tt only, transient", "mW", "extracted"),
    ("power_mismatch", "Supply power, normal mode", "8 mismatch samples at tt", "mW",
     "extracted"),
    ("startup", "Start-up, supply ramp to current within 2 %", "1 us ramp", "us", "extracted"),
    ("startup_current", "Supply current after start-up", "", "mA", "extracted"),
    ("pd_current", "Supply current, power-down", "EN = 0, clock stopped, transient", "uA",
     "extracted"),
    ("wake", "Wake-up, EN rising to gain within 0.5 dB", "after 5.5 us off", "us",
     "extracted"),
    ("gain_step", "Gain step, GAIN = 1 less GAIN = 0, at 2.44 GHz", ".ac", "dB", "extracted"),
    ("s11_lo", "S11 in low gain, worst from 2.40 to 2.48 GHz", ".ac, GAIN = 0", "dB",
     "extracted"),
    ("nf_lo", "Noise figure in low gain at 2.44 GHz", ".noise, GAIN = 0", "dB", "extracted"),
    ("compression_lo", "Compression of a -10 dBm tone in low gain", "transient, GAIN = 0", "dB",
     "extracted"),
    ("stability_lo", "Least Edwards-Sinsky mu in low gain, 0.1 to 10 GHz", ".ac, GAIN = 0", "",
     "extracted"),
    ("gain_settle", "Gain-mode change, to within 0.5 dB of final", "-30 dBm bursts, both edges",
     "us", "extracted"),
    ("testmode", "Test-mode gain error at a -30 dBm tone",
     "27 C; tt, ss_hot, ff_cold at 1.08, 1.2, 1.32 V", "dB", "extracted"),
    ("testmode_mismatch", "Test-mode gain error at a -30 dBm tone", "8 mismatch samples at tt",
     "dB", "extracted"),
    ("model", "Model gain against transistors at 2.44 GHz", "model fitted at each corner", "dB",
     "model"),
    ("logic", "Logic bench: failed checks", "RTL around the model", "", "RTL"),
    ("logic_reset", "Reset test: unknown outputs after reset", "kit-cell netlist", "", "netlist"),
    ("flow_setup", "Routed logic: worst setup slack", "slow and fast, 5 % derate", "ns",
     "routed"),
    ("flow_hold", "Routed logic: worst hold slack", "slow and fast, 5 % derate", "ns", "routed"),
    ("flow_route", "Routed logic: detailed-route violations", "", "", "routed"),
]

# Model figures that the model bench prints at each corner, besides its error
MODEL_FIGURES = [("gain_db", "Gain at 2.44 GHz", "dB"), ("s11_db", "S11, worst in band", "dB"),
                 ("nf_db", "Noise figure at 2.44 GHz", "dB"), ("iip3_dbm", "IIP3", "dBm")]

# Inductors for the area estimate: turns, width and spacing of a square spiral on
# TopMetal2, and its keep-out on each side. Outer size from the modified Wheeler
# expression of "Simple accurate expressions for planar spiral inductances" (IEEE JSSC,
# 1999), square spiral: L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho).
INDUCTORS = [("Lg", 9.3e-9, 5.5), ("Ld", 9.0e-9, 5.5), ("Ls", 0.45e-9, 1.5)]
SPIRAL_WIDTH = 10e-6
SPIRAL_SPACE = 3e-6
KEEP_OUT = 25e-6
# Blocks outside the core, drawn as MIMs of design/lna.sp: CB 52 um and two 50 um
# decoupling squares
OTHER_MIM_UM2 = 52 * 52 + 2 * 50 * 50


class DatasheetError(Exception):
    pass


# INPUTS

def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    rows = {}
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for line in reader:
            text = line["value"].strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: value '{text}' of {line['row']} is not a number") \
                    from None
            rows.setdefault(line["row"], []).append((line["where"], value))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def run_line(name):
    path = RECORDS / f"{name}_run.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} missing: the record names no run")
    return path.read_text().strip()


def read_points(name):
    path = RECORDS / f"{name}_points.csv"
    run = RECORDS / f"{name}_run.txt"
    if not path.is_file() or not run.is_file():
        raise DatasheetError(f"{path} or its run line is missing: run make records first")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise DatasheetError(f"{path}: no points")
    return rows, run.read_text().strip()


def number(text):
    return "" if text is None else f"{text:.4g}"


def typical(entries):
    exact = [value for where, value in entries if where == "tt" or where == "tt temp=27 vdd=1.2"]
    return exact[0] if len(exact) == 1 else None


# SECTIONS

def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    widths = [max(width, 2) for width in widths]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(),
             rule]
    for row in rows:
        lines.append("  ".join((str(item) if str(item) else "\\-").ljust(width)
                               for item, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def characteristics(values, run, model_runs):
    rows = []
    missing = []
    for name, parameter, condition, unit, source in CHARACTERISTICS:
        entries = values.get(name)
        if not entries:
            missing.append(name)
            continue
        numbers = [value for _, value in entries]
        rows.append([parameter, condition, number(min(numbers)), number(typical(entries)),
                     number(max(numbers)), unit, source])
    for key, parameter, unit in MODEL_FIGURES:
        figures = [model_runs[corner][key] for corner in model_runs if key in model_runs[corner]]
        if len(figures) != len(model_runs) or not figures:
            missing.append(f"model {key}")
            continue
        rows.append([parameter, "model fitted at each corner", number(min(figures)),
                     number(model_runs.get("tt", {}).get(key)), number(max(figures)), unit,
                     "model"])
    lines = [f"From {run}.", ""]
    lines += table(["Parameter", "Condition", "Least", "Typical", "Greatest", "Unit", "Source"],
                   rows)
    if missing:
        lines += ["", "Not in that run, so not listed: " + ", ".join(missing) + "."]
    return lines


# SUPPLY CURRENT AND POWER
# The startup bench's supply current after start-up, at the locked corners of the sign-off
# run and at the crossings of doc/crossings.rst, times each corner's supply
LOCKED_CORNERS = ROOT / "signoff" / "lna.limits.toml"
CROSSINGS_CONFIG = ROOT / "crossings" / "lna_crossings.toml"
CROSSINGS_RECORD = ROOT / "doc" / "crossings.rst"
SUPPLY_ROW = "startup_current"


def corner_supplies(path):
    """Corner name -> (process, vdd, temp) of a configuration's [[corner]] tables."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return {corner["name"]: (corner["process"], float(corner["vdd"]), float(corner["temp"]))
            for corner in corners}


def crossing_currents(text, row=SUPPLY_ROW):
    """(corner, value) of one row of the crossings record's table."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == row:
            if len(words) < 4 or words[-1] not in ("pass", "miss"):
                raise DatasheetError(f"{CROSSINGS_RECORD.name}: unreadable line '{line.strip()}'")
            try:
                found.append((words[1], float(words[-2])))
            except ValueError:
                raise DatasheetError(f"{CROSSINGS_RECORD.name}: value '{words[-2]}' of {row} is not a "
                                     "number") from None
    if not found:
        raise DatasheetError(f"{CROSSINGS_RECORD.name}: no {row} rows")
    return found


def commit_of(text):
    for line in text.splitlines():
        if line.startswith("- commit: "):
            return line.split(":", 1)[1].strip()
    raise DatasheetError(f"{CROSSINGS_RECORD.name}: names no commit")


def supply_rows(locked, crossings, locked_corners, crossing_corners):
    """Rows of corner, process, vdd, temp, current, power, source; greatest power first."""
    rows = []
    for entries, corners, source in ((locked, locked_corners, "sign-off run"),
                                     (crossings, crossing_corners, "crossings")):
        for corner, current in entries:
            if corner not in corners:
                raise DatasheetError(f"supply current at unknown corner {corner}")
            process, vdd, temp = corners[corner]
            rows.append((corner, process, vdd, temp, current, current * vdd, source))
    return sorted(rows, key=lambda row: -row[5])


def supply(values, run):
    locked = values.get(SUPPLY_ROW)
    if not locked:
        raise DatasheetError(f"the sign-off run holds no {SUPPLY_ROW} values")
    if not CROSSINGS_RECORD.is_file():
        raise DatasheetError(f"{CROSSINGS_RECORD}: not found")
    record = CROSSINGS_RECORD.read_text()
    rows = supply_rows(locked, crossing_currents(record), corner_supplies(LOCKED_CORNERS),
                       corner_supplies(CROSSINGS_CONFIG))
    lines = [f"Normal mode after start-up (the startup bench's supply current, whole macro with its "
             f"logic clocked): the locked corners from {run}; the crossings from ``make crossings`` "
             f"at commit {commit_of(record)} (``doc/crossings.rst``). Greatest power first.", ""]
    lines += table(["Corner", "Process", "VDD (V)", "Temp (C)", "Current (mA)", "Power (mW)", "Source"],
                   [[corner, process, f"{vdd:g}", f"{temp:g}", number(current), number(power), source]
                    for corner, process, vdd, temp, current, power, source in rows])
    return lines


# POWER-DOWN
# What the powerdown bench's post line printed at each locked corner of the sign-off run
# (its post.log), and the crossings' power-down rows
POWERDOWN_FIGURES = [("pd_current_ua", "Off current, clock stopped (uA)"),
                     ("pd_current_clk_ua", "Off current, 32 MHz clock running (uA)"),
                     ("wake_us", "Wake-up, EN to gain within 0.5 dB (us)"),
                     ("wake_gain_error_db", "Gain at the wake-up point against final (dB)"),
                     ("core_final_ma", "Core current after wake-up (mA)")]
POWERDOWN_CROSSINGS = ["pd_current", "pd_current_hot", "wake"]


def powerdown_runs(folder):
    runs = {}
    for corner in CORNERS:
        log = folder / "spec" / "powerdown" / corner / "post.log"
        if log.is_file():
            runs[corner] = read_figures(log)
    return runs


def powerdown(runs, run):
    corners = [corner for corner in CORNERS if corner in runs]
    if corners != CORNERS:
        missing = sorted(set(CORNERS) - set(corners))
        raise DatasheetError(f"the sign-off run holds no powerdown run at {', '.join(missing)}")
    rows = []
    for key, label in POWERDOWN_FIGURES:
        values = [runs[corner].get(key) for corner in corners]
        if any(value is None for value in values):
            raise DatasheetError(f"the powerdown run printed no {key} at every corner")
        rows.append([label] + [f"{value:.4g}" for value in values])
    lines = [f"The ``powerdown`` bench at the locked corners, from {run}:", ""]
    lines += table(["Figure"] + corners, rows)
    if not CROSSINGS_RECORD.is_file():
        raise DatasheetError(f"{CROSSINGS_RECORD}: not found")
    record = CROSSINGS_RECORD.read_text()
    crossing_rows = []
    for name in POWERDOWN_CROSSINGS:
        for corner, value in crossing_currents(record, name):
            crossing_rows.append([name, corner, f"{value:.4g}"])
    lines += ["", f"The same bench at the crossings, ``make crossings`` at commit "
              f"{commit_of(record)} (``doc/crossings.rst``; pd_current_hot is judged against"
              " the plan's 10 uA budget at fast and hot):", ""]
    lines += table(["Row", "Crossing", "Value"], crossing_rows)
    return lines


# GAIN STEP
# Both gain modes side by side at each locked corner: what the sparam, noise, stability,
# compression and gainstep benches printed in the sign-off run
GAINSTEP_FIGURES = [
    ("sparam", "gain_db", "Gain at 2.44 GHz, GAIN = 1 (dB)"),
    ("sparam", "gain_lo_db", "Gain at 2.44 GHz, GAIN = 0 (dB)"),
    ("sparam", "gain_step_db", "Gain step (dB)"),
    ("sparam", "s11_db", "S11, worst in band, GAIN = 1 (dB)"),
    ("sparam", "s11_lo_db", "S11, worst in band, GAIN = 0 (dB)"),
    ("noise", "nf_db", "NF, GAIN = 1 (dB)"),
    ("noise", "nf_lo_db", "NF, GAIN = 0 (dB)"),
    ("stability", "mu_min", "Least mu, GAIN = 1"),
    ("stability", "mu_lo_min", "Least mu, GAIN = 0"),
    ("compression", "compression_lo_db", "Compression at -10 dBm, GAIN = 0 (dB)"),
    ("gainstep", "gain_settle_us", "Gain-mode change, worse edge (us)"),
]


def bench_figures(folder, bench, corner):
    for name in ("post.log", "run.log"):
        log = folder / "spec" / bench / corner / name
        if log.is_file():
            figures = read_figures(log)
            if figures:
                return figures
    raise DatasheetError(f"the sign-off run holds no figures of {bench} at {corner}")


def gainstep(folder, run):
    rows = []
    for bench, key, label in GAINSTEP_FIGURES:
        values = []
        for corner in CORNERS:
            value = bench_figures(folder, bench, corner).get(key)
            if value is None:
                raise DatasheetError(f"the {bench} run printed no {key} at {corner}")
            values.append(f"{value:.4g}")
        rows.append([label] + values)
    lines = [f"Both gain modes at the locked corners, core extracted, from {run}:", ""]
    lines += table(["Figure"] + CORNERS, rows)
    return lines


# INPUT P1DB IN BOTH GAIN MODES
# records/model_p1db.csv (scripts/model_p1db.py): the transistors' P1dB from their tone
# points and the model's from its power sweep, side by side
P1DB_RECORD = ROOT / "records" / "model_p1db.csv"


def p1db(path=P1DB_RECORD):
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; run make model-p1db")
    lines = path.read_text().splitlines()
    made = [line[1:].strip() for line in lines if line.startswith("# made by")]
    if len(made) != 1:
        raise DatasheetError(f"{path}: no single '# made by' line")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    found = {(row.get("corner"), row.get("mode")): row for row in rows}
    table_rows = []
    for corner in CORNERS:
        cells = [corner]
        for mode in ("high", "low"):
            row = found.get((corner, mode))
            if row is None:
                raise DatasheetError(f"{path}: no {mode}-gain row at {corner}")
            transistors = row.get("transistor_p1db_dbm", "").strip()
            between = row.get("transistor_p1db_between", "").strip()
            model_p1db = row.get("p1db_dbm", "").strip()
            if not between:
                raise DatasheetError(f"{path}: {corner} {mode} names no transistor points")
            if transistors:
                float(transistors)
                cells.append(f"{transistors} (between {between})")
            else:
                cells.append(between)
            cells.append(f"{float(model_p1db):.4g}" if model_p1db else "not reached")
        table_rows.append(cells)
    lines = [f"Input P1dB (dBm of available power) at 2.44 GHz, core extracted, from "
             f"``records/model_p1db.csv`` ({made[0]}): the transistors' from their tone "
             "points, interpolated between the two named; the model's from its power sweep.",
             ""]
    lines += table(["Corner", "GAIN = 1, transistors", "GAIN = 1, model",
                    "GAIN = 0, transistors", "GAIN = 0, model"], table_rows)
    return lines


# RF INPUT PROTECTION
# records/esd_pairs.csv, esd_maxin.csv and esd_hbm.csv (scripts/esd_records.py)
PAIRS_RECORD = ROOT / "records" / "esd_pairs.csv"
MAXIN_RECORD = ROOT / "records" / "esd_maxin.csv"
HBM_RECORD = ROOT / "records" / "esd_hbm.csv"
STATE_NAMES = {"high": "GAIN = 1", "low": "GAIN = 0", "off": "power-down (EN = 0)"}
LIMIT_NAMES = {"vgs": "M1's V_GS", "vgd": "M1's V_GD", "rectified": "1 uA rectified"}


def read_record(path, what):
    """A record's '# made by' line, its other comment lines and its rows."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; run {what}")
    lines = path.read_text().splitlines()
    made = [line[1:].strip() for line in lines if line.startswith("# made by")]
    if len(made) != 1:
        raise DatasheetError(f"{path}: no single '# made by' line")
    notes = [line[1:].strip() for line in lines if line.startswith("#") and not line.startswith("# made by")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return made[0], notes, rows


def note_of(notes, prefix, path):
    found = [line for line in notes if line.startswith(prefix)]
    if len(found) != 1:
        raise DatasheetError(f"{path}: no single '# {prefix}' line")
    return found[0][len(prefix):].strip()


def protection(pairs_path=PAIRS_RECORD, maxin_path=MAXIN_RECORD, hbm_path=HBM_RECORD):
    lines = []
    made, notes, rows = read_record(pairs_path, "scripts/esd_records.py pairs")
    found = {row.get("corner"): row for row in rows}
    table_rows = []
    for corner in CORNERS:
        row = found.get(corner)
        if row is None:
            raise DatasheetError(f"{pairs_path}: no row at {corner}")
        table_rows.append([corner] + [f"{float(row[key]):.4g}" for key in (
            "c_primary_ff", "r_primary_ohm", "q_primary", "c_secondary_ff", "r_secondary_ohm",
            "q_secondary", "c_pin_ff")])
    lines += [f"The kit's 2 kV pair (``diodevdd_2kv`` and ``diodevss_2kv`` as ``lna_esd``) at RF_IN "
              "ahead of CB (primary) and at G (secondary), each as a capacitance in series with "
              "its loss at 2.44 GHz from an .ac run of ``lna_esd`` at the bias it sees (PAD at "
              f"0 V, and at G's bias), from ``records/esd_pairs.csv`` ({made}, from the "
              f"{note_of(notes, 'from the', pairs_path)}). RF_IN's wire load C_pin is the kit's "
              "bondpad PCell with its ring (45 to 50 fF by magic's ihp-sg13g2 extraction "
              "figures; the kit's bondpad SPICE model is empty) and 30 fF of wiring, as "
              "``design/lna.sp`` carries it.", ""]
    lines += table(["Corner", "primary C (fF)", "primary r (ohm)", "primary Q",
                    "secondary C (fF)", "secondary r (ohm)", "secondary Q", "C_pin (fF)"],
                   table_rows)

    made, notes, rows = read_record(maxin_path, "scripts/esd_records.py maxin")
    found = {(row.get("corner"), row.get("state")): row for row in rows}
    table_rows = []
    for corner in CORNERS:
        cells = [corner]
        for state in STATE_NAMES:
            row = found.get((corner, state))
            if row is None:
                raise DatasheetError(f"{maxin_path}: no {state} row at {corner}")
            level = row.get("max_input_dbm", "").strip()
            if level:
                cells.append(f"{float(level):+.1f} ({LIMIT_NAMES[row['limited_by']]})")
            else:
                cells.append(row["limited_by"])
        table_rows.append(cells)
    lines += ["", f"Maximum RF input (dBm of available power at 2.44 GHz, schematic core), from "
              f"``records/esd_maxin.csv`` ({made}): the lowest level at which M1's peak "
              "|V_GS| or |V_GD| reaches 1.65 V (the kit's process specification states the "
              "thin-oxide NMOS for V_GS up to 1.65 V, SG13G2_os_process_spec.pdf rev. 1.2, 2.1, "
              "and the kit characterises its LV cells at 1.65 V at most, "
              "sg13g2_stdcell_fast_1p65V_m40C.lib) or either pair's rectified DC current "
              "reaches 1 uA, with what sets it. Steps of 2 dB, each read over its last 8 "
              "periods; levels interpolated between steps.", ""]
    lines += table(["Corner"] + [STATE_NAMES[state] for state in STATE_NAMES], table_rows)

    if not hbm_path.is_file():
        lines += ["", "HBM estimate: not recorded. The 2 kV pulse into the whole top with the "
                  "IO library's supply clamp stops with 'timestep too small' about 0.2 ns into "
                  "the pulse; without the clamp the same deck runs to 1 ns (doc/design_notes.rst, 'HBM record: the supply clamp stalls the "
                  "transient'). The macro holds no supply clamp; the chip supplies it."]
        return lines
    made, notes, rows = read_record(hbm_path, "scripts/esd_records.py hbm")
    table_rows = []
    for row in rows:
        table_rows.append([row["variant"], f"{row['polarity']}2 kV to {row['reference']}"]
                          + [f"{float(row[key]):+.2f}" for key in ("pin_v", "cb_v", "gs_v",
                                                                    "gd_v", "gb_v")])
    lines += ["", f"HBM estimate, 2 kV, RF_IN against each supply, with and without the "
              f"secondary pair, from ``records/esd_hbm.csv`` ({made}): "
              f"{note_of(notes, 'pulse:', hbm_path)}. Signed peak voltages (V) at RF_IN, "
              "across CB and across M1's gate oxide.", ""]
    lines += table(["Secondary", "Pulse", "RF_IN", "CB", "G-S", "G-DM", "G-body"], table_rows)
    lines += ["", f"Criteria {note_of(notes, 'criteria', hbm_path)}.", "",
              f"What it rests on: {note_of(notes, 'rests on:', hbm_path)}. It does not show "
              "snapback, high injection, CDM or the tester's parasitics, and it is no "
              "qualification: the 2 kV rating is the kit's, for its pair. The macro holds no "
              "supply clamp; the chip supplies it (the record assumes the RC-triggered clamp of "
              "the kit's ``sg13g2_IOPadVdd``)."]
    return lines


CALIBRATION = ROOT / "design" / "testmode_cal.json"
CALIBRATION_DBM = -30


def read_calibration():
    content = json.loads(CALIBRATION.read_text())
    return float(content["gain_tt_db"]), float(content["delta_v_tt"])


def calibration():
    content = json.loads(CALIBRATION.read_text())
    return [f"G_tt = {content['gain_tt_db']} dB and dV_tt = {content['delta_v_tt'] * 1e3:.4g} mV,"
            f" from the {content['run']}."]


def spiral_outer(inductance, turns):
    mu0 = 4e-7 * math.pi
    outer = 20e-6
    while outer < 2e-3:
        inner = outer - 2 * turns * SPIRAL_WIDTH - 2 * (turns - 1) * SPIRAL_SPACE
        if inner > 0:
            average = (outer + inner) / 2
            fill = (outer - inner) / (outer + inner)
            if 2.34 * mu0 * turns ** 2 * average / (1 + 2.75 * fill) >= inductance:
                return outer
        outer += 1e-6
    raise DatasheetError(f"no spiral of {turns} turns reaches {inductance:g} H")


def core_box():
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout module is needed to read the core's GDS") from None
    path = ROOT / "build" / "gds" / "lna_core.gds"
    if not path.is_file():
        raise DatasheetError(f"{path} missing: run make first")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def logic_area():
    path = ROOT / "build" / "lna_ctrl.stat.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} missing: run make first")
    match = re.search(r"Chip area for module '\\?lna_ctrl':\s*([0-9.]+)", path.read_text())
    if not match:
        raise DatasheetError(f"{path}: no chip area line")
    return float(match.group(1))


def area():
    width, height = core_box()
    core = width * height
    logic = logic_area()
    lines = [f"The drawn core is {width:.1f} um x {height:.1f} um ({core:.0f} um2), from"
             " ``build/gds/lna_core.gds`` as ``layout/lna_core.py`` draws it. The rest of the"
             " macro is not drawn; an estimate:", ""]
    rows = [["lna_core (drawn)", f"{core:.0f}", "layout"],
            ["lna_ctrl cells", f"{logic:.0f}", "yosys, kit Liberty, before placement"],
            ["CB and decoupling MIMs", f"{OTHER_MIM_UM2:.0f}", "design/lna.sp"]]
    total = core + logic + OTHER_MIM_UM2
    for name, inductance, turns in INDUCTORS:
        outer = spiral_outer(inductance, turns)
        side = outer + 2 * KEEP_OUT
        rows.append([f"{name} {inductance * 1e9:g} nH", f"{side * side * 1e12:.0f}",
                     f"{turns:g} turns, {outer * 1e6:.0f} um outer, {KEEP_OUT * 1e6:.0f} um keep-out"])
        total += side * side * 1e12
    rows.append(["Total, before bias, mux and wiring", f"{total:.0f}", "estimate"])
    lines += table(["Part", "Area (um2)", "Basis"], rows)
    lines += ["", f"The whole macro comes to about {total / 1e6 * 1.15:.2f} mm2 with 15 % for the"
              " bias reference, the mux and wiring, set by the three inductors. Their size"
              f" assumes square spirals of {SPIRAL_WIDTH * 1e6:.0f} um TopMetal2 at"
              f" {SPIRAL_SPACE * 1e6:.0f} um spacing (modified Wheeler expression); a drawn"
              " inductor with its Q of 10 must be checked by the integrator."]
    return lines


def records():
    lines = []
    tone, tone_run = read_points("tone")
    gains = [(float(row["pin_dbm"]), float(row["gain_db"])) for row in tone]
    small = gains[0][1]
    p1db = None
    for (p0, g0), (p1, g1) in zip(gains, gains[1:]):
        if g0 > small - 1 >= g1:
            p1db = p0 + (p1 - p0) * (g0 - (small - 1)) / (g0 - g1)
            break
    lines += [f"One tone at 2.44 GHz, transistors with the core extracted, tt ({tone_run}):", ""]
    lines += table(["Available power (dBm)", "Gain (dB)"],
                   [[f"{p:.1f}", f"{g:.3f}"] for p, g in gains])
    lines += ["", "Input 1 dB compression point: " +
              (f"{p1db:.1f} dBm." if p1db is not None else
               f"not reached up to {gains[-1][0]:.1f} dBm."), ""]

    twotone, twotone_run = read_points("twotone")
    lines += [f"Two tones at 2.43 and 2.45 GHz, same netlist, tt ({twotone_run}):", ""]
    lines += table(["Power a tone (dBm)", "Fundamental (dBV)", "IM3 (dBV)", "IM3 (dBc)",
                    "IIP3 (dBm)"],
                   [[f"{float(row['pin_dbm']):.1f}", f"{float(row['fundamental_dbv']):.2f}",
                     f"{float(row['im3_dbv']):.2f}", f"{float(row['im3_dbc']):.2f}",
                     f"{float(row['iip3_dbm']):.2f}"] for row in twotone])

    detector, detector_run = read_points("detector")
    gain_tt, delta_v_tt = read_calibration()
    lines += ["", f"Detector step against tone power, test mode, tt ({detector_run}). The"
              " inferred gain is G_tt + 10 log10(dV/dV_tt) less the tone's power above the"
              f" calibration's {CALIBRATION_DBM} dBm:", ""]
    rows = []
    for row in detector:
        power = float(row["pin_dbm"])
        step = float(row["delta_v"])
        inferred = (gain_tt + 10 * math.log10(step / delta_v_tt) - (power - CALIBRATION_DBM)
                    if step > 0 else None)
        rows.append([f"{power:.1f}", f"{step * 1e3:.3f}", f"{float(row['gain_db']):.3f}",
                     f"{inferred:.3f}" if inferred is not None else "no step"])
    lines += table(["Available power (dBm)", "dV (mV)", "Gain (dB)", "Inferred gain (dB)"], rows)

    summary = RECORDS / "model_records.txt"
    if not summary.is_file():
        raise DatasheetError(f"{summary} missing: run make model-records first")
    lines += ["", f"The model at its typical defaults ({run_line('model')}):", ""]
    lines += [f"- {line.strip()}" for line in summary.read_text().splitlines()[1:] if line.strip()]
    return lines


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_runs(folder):
    """What the model bench printed, and the parameters it fitted, at each corner."""
    runs = {}
    for corner in CORNERS:
        run = folder / "spec" / "model" / corner
        log = run / "command.log"
        if not log.is_file():
            continue
        runs[corner] = read_figures(log)
        parameters = run / "model_parameters.txt"
        if parameters.is_file():
            runs[corner]["parameters"] = read_figures(parameters)
    return runs


# Fitted parameters shown in the datasheet, with their unit and scale
MODEL_PARAMETERS = [("i_core", "I_core (mA)", 1e3), ("gm", "gm (mS)", 1e3),
                    ("c_t", "Ct (fF)", 1e15), ("r_dq", "Rdq (ohm)", 1),
                    ("c_out", "C_out (fF)", 1e15), ("k_det", "k_det (1/V)", 1),
                    ("v_off", "V_off (V)", 1), ("i_rep", "I_rep (uA)", 1e6),
                    ("i_fol", "I_fol (uA)", 1e6), ("tau_wake", "tau_wake (us)", 1e6),
                    ("n_gm", "n_gm, d ln gm / d ln I", 1)]


def model(runs, run):
    corners = [corner for corner in CORNERS if corner in runs]
    if not corners:
        return ["The sign-off run holds no model runs."]
    lines = [f"Fitted at each corner by the ``model`` bench in {run}:", ""]
    rows = []
    for key, label, scale in MODEL_PARAMETERS:
        values = [runs[corner].get("parameters", {}).get(key) for corner in corners]
        if any(value is None for value in values):
            continue
        rows.append([label] + [f"{value * scale:.4g}" for value in values])
    for key, label, unit in MODEL_FIGURES:
        values = [runs[corner].get(key) for corner in corners]
        if any(value is None for value in values):
            continue
        rows.append([f"model {label} ({unit})"] + [f"{value:.4g}" for value in values])
    values = [runs[corner].get("gain_error_db") for corner in corners]
    if all(value is not None for value in values):
        rows.append(["error against transistors (dB)"] + [f"{value:.4g}" for value in values])
    lines += table(["Parameter"] + corners, rows)
    return lines


# WRITING

SECTIONS = ["CHARACTERISTICS", "SUPPLY", "POWERDOWN", "GAINSTEP", "P1DB", "PROTECTION", "MODEL",
            "CALIBRATION", "AREA", "RECORDS"]

def replace_section(text, name, lines):
    begin = f".. BEGIN GENERATED {name}"
    end = f".. END GENERATED {name}"
    if begin not in text or end not in text:
        raise DatasheetError(f"doc/datasheet.rst has no {name} section")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    body = [begin, "", f".. Generated by scripts/datasheet.py; do not edit.", ""] + lines + [""]
    return head + "\n".join(body) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, required=True,
                        help="run folder of signoff run signoff/lna.toml (build/signoff/lna)")
    parser.add_argument("--run", required=True, help="words that name the sign-off run")
    parser.add_argument("--sections", nargs="+", choices=SECTIONS, default=SECTIONS,
                        help="the generated sections to write (default: all); the others stay "
                             "as they are, each naming its own run")
    arguments = parser.parse_args()
    try:
        values = read_values(arguments.signoff / "spec" / "values.csv")
        text = DATASHEET.read_text()
        runs = model_runs(arguments.signoff)
        makers = {
            "CHARACTERISTICS": lambda: characteristics(values, arguments.run, runs),
            "SUPPLY": lambda: supply(values, arguments.run),
            "POWERDOWN": lambda: powerdown(powerdown_runs(arguments.signoff), arguments.run),
            "GAINSTEP": lambda: gainstep(arguments.signoff, arguments.run),
            "P1DB": p1db,
            "PROTECTION": protection,
            "MODEL": lambda: model(runs, arguments.run),
            "CALIBRATION": calibration,
            "AREA": area,
            "RECORDS": records,
        }
        for name in arguments.sections:
            text = replace_section(text, name, makers[name]())
        DATASHEET.write_text(text)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {DATASHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
