#!/usr/bin/env python3
"""Records outside CI for the RF input protection: the maximum RF input of each state at
the locked corners, and a 2 kV HBM pulse into the whole top with and without the
secondary pair.

Maximum RF input (records/maxin.sp, schematic core): one transient a state and corner
with the available tone power stepped from p0 in steps of dp, each step held for hold
periods of 2.44 GHz. The input network settles in about 2Q/w0, 0.3 ns (Q_in under 2.5
in every state), so the first hold - KEEP periods of a step are left out and its last
KEEP periods are read: M1's peak |V_GS| and |V_GD| (G to the M1-M2 node DM), the peak
|V_G| (gate to body) and each pair's rectified current, the period mean of its two
diodes' currents (forward positive). The two halves of each window must agree within
SETTLE_TOLERANCE in |V_GS| and |V_GD|. G's DC, held through RG into CB + Ct (50-80 ns),
is not settled between steps; the diodes' period mean is read before the DC shift that
their own current makes, which lowers it, so the 1 uA level read here is the lower
(safer) one.
"""
import argparse
import csv
import math
import os
import re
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
# State: (EN, GAIN) as multiples of VDD
STATES = {"high": (1, 1), "low": (1, 0), "off": (0, 0)}
# M1's thin-oxide NMOS: the kit's process specification (SG13G2_os_process_spec.pdf,
# rev. 1.2, section 2.1) states its parameters for V_GS <= 1.65 V at 125 C, and the kit
# characterises its LV standard cells at 1.65 V at most (sg13g2_stdcell_fast_1p65V_m40C.lib)
LIMIT_V = 1.65
LIMIT_A = 1e-6      # the pairs' rectified current
# The rectified current's read floor: the period mean also holds the displacement
# current of G's drifting DC, tens of nA; below it a level counts as the floor when
# interpolating in log current
CURRENT_FLOOR = 1e-8
KEEP = 8            # periods read at the end of each step
SETTLE_TOLERANCE = 0.02
MAXIN_TABLE = ROOT / "records/esd_maxin.csv"
MAXIN_POINTS = ROOT / "records/esd_maxin_points.csv"
HBM_TABLE = ROOT / "records/esd_hbm.csv"

# Columns of maxin.txt: M1's nodes and the four pad diodes' currents
NODES = {"g": "v(xdut.g)", "s": "v(xdut.s)", "dm": "v(xdut.xcore.dm)"}
DIODES = {"pad_vdd": "@d.xdut.xesd1.xdvdd.diodevdd_2kv[id]",
          "pad_vss": "@d.xdut.xesd1.xdvss.diodevss_2kv[id]",
          "g_vdd": "@d.xdut.xesd2.xdvdd.diodevdd_2kv[id]",
          "g_vss": "@d.xdut.xesd2.xdvss.diodevss_2kv[id]"}


# MEASUREMENT

def staircase(deck_text):
    """The tone staircase's parameters from the deck's '.param p0= dp= nstep= hold= f0=' line."""
    match = re.search(r"^\.param\s+p0=(\S+)\s+dp=(\S+)\s+nstep=(\S+)\s+hold=(\S+)\s+f0=(\S+)\s*$",
                      deck_text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasurementError("the deck has no '.param p0= dp= nstep= hold= f0=' line")
    try:
        p0, dp, nstep, hold, f0 = (float(text) for text in match.groups())
    except ValueError:
        raise MeasurementError(f"staircase line '{match.group(0)}' is not numbers") from None
    if nstep != int(nstep) or hold != int(hold) or nstep < 2 or hold <= KEEP or dp <= 0 or f0 <= 0:
        raise MeasurementError(f"staircase line '{match.group(0)}': need whole nstep >= 2, "
                               f"whole hold > {KEEP}, dp > 0, f0 > 0")
    return {"p0": p0, "dp": dp, "nstep": int(nstep), "hold": int(hold), "f0": f0}


def deck_parameter(deck_text, name):
    """The value that a deck's last '.param NAME=VALUE' line leaves (signoff's --at values
    follow the deck's own)."""
    values = re.findall(rf"^\.param\s+{name}=(\S+)\s*$", deck_text, re.MULTILINE | re.IGNORECASE)
    if not values:
        raise MeasurementError(f"the deck sets no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasurementError(f"{name} = '{values[-1]}' is not a number") from None


def step_windows(stairs, keep=KEEP):
    """(available dBm, start, stop) of the read window of each step: its last keep periods."""
    period = 1 / stairs["f0"]
    return [(stairs["p0"] + stairs["dp"] * k, (k * stairs["hold"] + stairs["hold"] - keep) * period,
             (k + 1) * stairs["hold"] * period) for k in range(stairs["nstep"])]


def peak_abs(time, values, start, stop):
    low, high = rfmeas.window_extremes(time, values, start, stop)
    return max(abs(low), abs(high))


def step_figures(time, nodes, diodes, windows):
    """Per step: M1's peak |V_GS|, |V_GD| and |V_G|, each pair's rectified current (the
    period mean of its two diodes' currents) and the settling, the larger relative
    difference of |V_GS| and |V_GD| between the window's two halves."""
    vgs = nodes["g"] - nodes["s"]
    vgd = nodes["g"] - nodes["dm"]
    rows = []
    for power, start, stop in windows:
        middle = (start + stop) / 2
        settle = 0.0
        for values in (vgs, vgd):
            first, second = peak_abs(time, values, start, middle), peak_abs(time, values, middle, stop)
            settle = max(settle, abs(first - second) / max(first, second, 1e-12))
        rows.append({
            "pin_dbm": power,
            "vgs_peak_v": peak_abs(time, vgs, start, stop),
            "vgd_peak_v": peak_abs(time, vgd, start, stop),
            "vg_peak_v": peak_abs(time, nodes["g"], start, stop),
            "i_pad_a": sum(rfmeas.window_mean(time, diodes[name], start, stop)
                           for name in ("pad_vdd", "pad_vss")),
            "i_g_a": sum(rfmeas.window_mean(time, diodes[name], start, stop)
                         for name in ("g_vdd", "g_vss")),
            "settle": settle})
    return rows


def crossing_dbm(powers, values, limit, log=False):
    """The power where values first reach limit, interpolated linearly between the two
    steps that straddle it (in log10 of the values with log=True); None if no step does."""
    scale = (lambda v: math.log10(max(v, CURRENT_FLOOR))) if log else None
    return rfmeas.sweep_crossing(powers, values, limit, "values", scale)


CRITERIA = (("vgs", "vgs_peak_v", LIMIT_V, False), ("vgd", "vgd_peak_v", LIMIT_V, False),
            ("rectified", "i_max_a", LIMIT_A, True))


def maximum_input(rows):
    """The level of each criterion and the lowest of them, with what sets it:
    ({criterion: dBm or None}, dBm or None, name, {criterion: settling of the two steps
    that straddle its level})."""
    powers = [row["pin_dbm"] for row in rows]
    levels, settles = {}, {}
    for name, key, limit, log in CRITERIA:
        values = [row[key] if key != "i_max_a" else max(row["i_pad_a"], row["i_g_a"])
                  for row in rows]
        levels[name] = crossing_dbm(powers, values, limit, log)
        if levels[name] is not None:
            k = next(k for k in range(1, len(values)) if values[k] >= limit)
            settles[name] = max(rows[k - 1]["settle"], rows[k]["settle"])
    reached = {name: level for name, level in levels.items() if level is not None}
    if not reached:
        return levels, None, f"none by {powers[-1]:g} dBm", settles
    name = min(reached, key=reached.get)
    return levels, reached[name], name, settles


# MAXIMUM RF INPUT: ONE RUN

def run_folder(arguments):
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise MeasurementError(f"run folder '{folder}' not found")
    return folder


def read_maxin(folder):
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else None
    if deck is None:
        raise MeasurementError(f"{folder}/run.sp not found")
    stairs = staircase(deck)
    table = rfmeas.read_wrdata(folder / "maxin.txt", min_points=100)
    if table.scale_name != "time":
        raise MeasurementError(f"{folder}/maxin.txt: scale is '{table.scale_name}', expected time")
    nodes = {key: table.column(name) for key, name in NODES.items()}
    diodes = {key: table.column(name) for key, name in DIODES.items()}
    windows = step_windows(stairs)
    if table.scale[-1] < windows[-1][2] * (1 - 1e-6):
        raise MeasurementError(f"the run stops at {table.scale[-1]:.4g} s, before the last "
                               f"step's window ends at {windows[-1][2]:.4g} s")
    rows = step_figures(table.scale, nodes, diodes, windows)
    state = (deck_parameter(deck, "en"), deck_parameter(deck, "gain"))
    return rows, state


def write_csv(path, rows, comments=()):
    with path.open("w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def maxin_post(arguments):
    folder = run_folder(arguments)
    rows, (en, gain) = read_maxin(folder)
    write_csv(folder / "maxin_points.csv", rows)
    levels, lowest, limited_by, settles = maximum_input(rows)
    check_settled(levels, lowest, limited_by, settles)
    print(f"en = {en:g}")
    print(f"gain = {gain:g}")
    for name, level in levels.items():
        if level is not None:
            print(f"pin_{name}_dbm = {level:.3f}")
            print(f"settle_{name}_pct = {100 * settles[name]:.3f}")
    if lowest is not None:
        print(f"max_input_dbm = {lowest:.3f}")
    print(f"# limited by {limited_by}")


def check_settled(levels, lowest, limited_by, settles):
    """The steps that straddle the maximum input must have settled; those of the other
    criteria are recorded with their levels."""
    if lowest is not None and settles[limited_by] > SETTLE_TOLERANCE:
        raise MeasurementError(
            f"the steps about the maximum input ({limited_by}, {lowest:.2f} dBm) differ by "
            f"{100 * settles[limited_by]:.1f} % between their window halves (limit "
            f"{100 * SETTLE_TOLERANCE:g} %): not settled")


# MAXIMUM RF INPUT: THE RECORD

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasurementError("not a git checkout: the record needs its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def run_commit(folder):
    """The commit a run folder's design was taken from, kept beside it at its start."""
    path = Path(str(folder) + ".commit")
    if not path.is_file():
        raise MeasurementError(f"{path} missing: the run's commit is not known")
    return path.read_text().strip()


def start_run(folder):
    path = Path(str(folder) + ".commit")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(commit() + "\n")


def maxin_commands(jobs):
    """One signoff run with EN high in both gain modes, one in power-down."""
    base = ["signoff", "sim", CONFIG, "maxin", "--corner", ",".join(CORNERS), "--schematic",
            "--samples", "0", "-j", str(jobs)]
    return [base + ["--at", "en=1", "--at", "gain=0,1", "--out", str(OUT / "maxin_on")],
            base + ["--at", "en=0", "--at", "gain=0", "--out", str(OUT / "maxin_off")]]


def state_name(en, gain):
    for name, (state_en, state_gain) in STATES.items():
        if (en, gain) == (float(state_en), float(state_gain)):
            return name
    raise MeasurementError(f"EN = {en:g}, GAIN = {gain:g} is not a recorded state")


def maxin(arguments):
    started = time.time()
    commands = maxin_commands(arguments.jobs)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    if arguments.folders:
        folders = [ROOT / name for name in arguments.folders.split(",")]
        ran = f"runs in {', '.join(arguments.folders.split(','))}, made by: " + "; ".join(
            " ".join(command) for command in commands)
    else:
        folders = []
        for command in commands:
            out = ROOT / command[-1]
            start_run(out)
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (ROOT / OUT / f"{out.name}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise MeasurementError(f"signoff sim exited {result.returncode}; see "
                                       f"{OUT / (out.name + '.log')}")
            folders.append(out)
        ran = "; ".join(" ".join(command) for command in commands)
    found = {}
    for folder in folders:
        for run in sorted((folder / "spec" / "maxin").glob("*")):
            if not run.is_dir():
                continue
            corner = next((c for c in sorted(CORNERS, key=len, reverse=True)
                           if run.name.startswith(c + "_")), None)
            if corner is None:
                raise MeasurementError(f"{run}: no locked corner in its name")
            rows, (en, gain) = read_maxin(run)
            key = (corner, state_name(en, gain))
            if key in found:
                raise MeasurementError(f"two runs of {key[0]}, {key[1]} gain")
            found[key] = rows
    missing = [f"{corner} {state}" for corner in CORNERS for state in STATES
               if (corner, state) not in found]
    if missing:
        raise MeasurementError(f"no run for {', '.join(missing)}")

    summary, points = [], []
    for corner in CORNERS:
        for state in STATES:
            rows = found[(corner, state)]
            levels, lowest, limited_by, settles = maximum_input(rows)
            check_settled(levels, lowest, limited_by, settles)
            summary.append({
                "corner": corner, "state": state,
                **{f"pin_{name}_dbm": ("" if level is None else f"{level:.2f}")
                   for name, level in levels.items()},
                "max_input_dbm": "" if lowest is None else f"{lowest:.2f}",
                "limited_by": limited_by,
                **{f"settle_{name}_pct": ("" if name not in settles else
                                          f"{100 * settles[name]:.2f}") for name in levels}})
            for row in rows:
                points.append({"corner": corner, "state": state, **row})
    commits = sorted({run_commit(folder) for folder in folders})
    if len(commits) != 1:
        raise MeasurementError(f"the runs rest on different commits: {', '.join(commits)}")
    stamp = (f"made by scripts/esd_records.py maxin from runs at commit {commits[0]}, "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}")
    comments = [
        stamp, f"runs: {ran} (schematic core, records/maxin.sp)",
        "states: high = EN 1, GAIN 1; low = EN 1, GAIN 0; off = EN 0 (power-down)",
        f"criteria: M1's peak |V_GS| and |V_GD| (G to DM) at {LIMIT_V} V (SG13G2_os_process_spec.pdf "
        "rev. 1.2, 2.1: V_GS <= 1.65 V; sg13g2_stdcell_fast_1p65V_m40C.lib); the larger pair's "
        f"rectified current at {LIMIT_A * 1e6:g} uA",
        f"each level's last {KEEP} periods of 2.44 GHz; pin_*_dbm interpolated between levels "
        "(linearly in dB for voltages, in log current above a 10 nA read floor for the "
        "rectified current); empty: not reached by the top level; settle_*_pct: the larger "
        "difference of M1's peaks between the window's halves in the two levels about it "
        f"(at most {100 * SETTLE_TOLERANCE:g} % about the maximum input; G's DC through RG "
        "drifts where the secondary rectifies hard)"]
    write_csv(MAXIN_TABLE, summary, comments)
    write_csv(MAXIN_POINTS, points, comments + [
        "i_pad_a, i_g_a: period mean of the pair's two diode currents, forward positive "
        "(primary at RF_IN, secondary at G); vg_peak_v: G to body (VSS)"])
    (ROOT / OUT / "esd_maxin_run.txt").write_text(
        f"{stamp}, {(time.time() - started) / 60:.1f} min; {ran}\n")
    for row in summary:
        print(", ".join(f"{key}={value}" for key, value in row.items()))


# HBM
# A JS-001-shaped 2 kV pulse as a current into the pin: I_pk (1 - exp(-t/tau_r))
# exp(-t/tau_d), scaled to a 1.33 A peak. tau_r 2.5 ns gives a 10-90 % rise of about
# 5.4 ns (JS-001: 2 to 10 ns), tau_d 150 ns a decay of 150 ns (130 to 170 ns). The pin
# sits at tens of volts against the tester's 2 kV behind 1.5 kOhm, so a current source
# stands for the tester.
HBM_PEAK = 1.33
HBM_RISE = 2.5e-9
HBM_DECAY = 150e-9
HBM_STOP = 400e-9
# The top's ports in order; the zapped pin and the grounded supply are driven, every other
# pin is left floating behind 1 GOhm to the grounded supply (for SPICE's DC paths)
PORTS = ["VDD", "VSS", "RF_IN", "RF_OUT", "TEST", "TEST_EN", "SEL", "CLK", "RST_N", "EN", "GAIN"]
HBM_CASES = [(variant, polarity, reference) for variant in ("with", "without")
             for reference in ("VSS", "VDD") for polarity in (1, -1)]
# Criteria (SG13G2_os_process_spec.pdf rev. 1.2): M1's thin oxide has no pulsed rating
# in the kit; its parameters hold for V_GS <= 1.65 V (2.1) and its drain breakdown
# BVDSSN013 is 2.0 V at least. CB, a MIM capacitor: BVMIM 15 V at least (2.12)
OXIDE_RATING = 1.65
MIM_BREAKDOWN = 15.0


def hbm_shape():
    """The peak time and the normaliser of (1 - exp(-t/tau_r)) exp(-t/tau_d)."""
    t_peak = HBM_RISE * math.log(1 + HBM_DECAY / HBM_RISE)
    value = (1 - math.exp(-t_peak / HBM_RISE)) * math.exp(-t_peak / HBM_DECAY)
    return t_peak, value


def pulse_times(samples=20001):
    """10-90 % rise and the decay from the peak to 1/e of it, of the pulse shape (s)."""
    t = np.linspace(0, 4 * HBM_DECAY, samples)
    shape = (1 - np.exp(-t / HBM_RISE)) * np.exp(-t / HBM_DECAY)
    peak = int(np.argmax(shape))
    shape = shape / shape[peak]
    rise = np.interp(0.9, shape[:peak + 1], t[:peak + 1]) - np.interp(0.1, shape[:peak + 1], t[:peak + 1])
    after = shape[peak:][::-1]
    decay = np.interp(math.exp(-1), after, t[peak:][::-1]) - t[peak]
    return float(rise), float(decay)


def top_copy(without_secondary):
    """The top's text with its includes' subcircuits, and without the secondary pair's
    instance (the lna_esd whose PAD is G) if asked."""
    design = ROOT / "design"
    lines = (design / "lna.sp").read_text().splitlines()
    out, removed = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            name = fields[1].strip("'\"")
            if name in ("lna_core.sp", "lna_bias.sp", "lna_mux.sp"):
                continue            # the signoff netlist carries the library cells
            if name == "lna_esd.sp":
                continue            # so does it lna_esd, listed among them
            out += (design / name).read_text().splitlines()
            continue
        if (without_secondary and fields and fields[0].upper().startswith("X")
                and fields[-1].lower() == "lna_esd" and fields[1].upper() == "G"):
            removed += 1
            continue
        out.append(line)
    if without_secondary and removed != 1:
        raise MeasurementError(f"design/lna.sp: {removed} lna_esd instances at G, expected one")
    return "\n".join(out) + "\n"


def hbm_deck(head, top_name, polarity, reference):
    t_peak, norm = hbm_shape()
    ground = reference.lower()
    floating = [port for port in PORTS if port not in ("RF_IN", reference)]
    leaks = "\n".join(f"RL{port} {port.lower()} {ground} 1g" for port in floating)
    sign = "" if polarity > 0 else "-"
    return f"""HBM {'+' if polarity > 0 else '-'}2 kV, RF_IN to {reference}
{head}
.include {top_name}
.global sub!
* The IO cell's resistor bodies on the substrate, VSS
VSUB sub! vss 0
V{reference} {ground} 0 0
{leaks}
* The chip's supply clamp: the RC-triggered clamp of the kit's sg13g2_IOPadVdd between
* VDD and VSS (vss vdd iovss iovdd)
XCLAMP vss vdd vss vdd sg13g2_IOPadVdd
* The pulse into RF_IN, returned through {reference}
BHBM {ground} rf_in i = {sign}{HBM_PEAK / norm:.6g} * (1 - exp(-time / {HBM_RISE:g})) * exp(-time / {HBM_DECAY:g})
XDUT vdd vss rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(vdd) v(vss) v(xdut.n1) v(xdut.g) v(xdut.s) v(xdut.xcore.dm)
* steps of 0.2 ns at most: 20 or more over the pulse's rise
tran 50p {HBM_STOP:g} 0 0.2n
wrdata hbm.txt v(rf_in) v(vdd) v(vss) v(xdut.n1) v(xdut.g) v(xdut.s) v(xdut.xcore.dm)
.endc
.end
"""


def hbm_peaks(table, reference):
    """Peak magnitudes (V) over the pulse: the pin against the grounded supply, across CB
    and across M1's gate oxide (to S, to DM and to the body, VSS)."""
    v = {key: table.column(f"v({key})") for key in ("rf_in", "vdd", "vss", "xdut.n1",
                                                    "xdut.g", "xdut.s", "xdut.xcore.dm")}
    pairs = {"pin_v": ("rf_in", reference.lower()), "cb_v": ("rf_in", "xdut.n1"),
             "gs_v": ("xdut.g", "xdut.s"), "gd_v": ("xdut.g", "xdut.xcore.dm"),
             "gb_v": ("xdut.g", "vss")}
    peaks = {}
    for name, (a, b) in pairs.items():
        difference = v[a] - v[b]
        index = int(np.argmax(np.abs(difference)))
        peaks[name] = float(difference[index])
    return peaks


def hbm_bench(arguments):
    """A command bench: the eight pulses at the run's corner, two ngspice runs at once."""
    folder = run_folder(arguments)
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable) or not Path(os.environ[variable]).is_file():
            raise MeasurementError(f"{variable} is not set or not found: run through signoff")
    head = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}")
    for variant in ("with", "without"):
        (folder / f"lna_{variant}.sp").write_text(top_copy(variant == "without"))
    running, rows = [], []
    cases = list(HBM_CASES)

    def finish(process):
        case, name, log = process
        code = case[3].wait()
        log.close()
        text = (folder / f"{name}.log").read_text()
        if code != 0 or re.search(r"^\s*error|timestep too small", text, re.IGNORECASE | re.MULTILINE):
            raise MeasurementError(f"{name}: ngspice failed (see {folder / (name + '.log')})")
        table = rfmeas.read_wrdata(folder / name / "hbm.txt", min_points=50)
        if table.scale[-1] < HBM_STOP * (1 - 1e-6):
            raise MeasurementError(f"{name}: the run stops at {table.scale[-1]:.3g} s")
        variant, polarity, reference = case[:3]
        rows.append({"variant": variant, "polarity": "+" if polarity > 0 else "-",
                     "reference": reference, **hbm_peaks(table, reference)})

    while cases or running:
        while cases and len(running) < arguments.jobs:
            variant, polarity, reference = cases.pop(0)
            name = f"hbm_{variant}_{'pos' if polarity > 0 else 'neg'}_{reference.lower()}"
            (folder / name).mkdir(exist_ok=True)
            (folder / name / "hbm.sp").write_text(
                hbm_deck(head, f"../lna_{variant}.sp", polarity, reference))
            log = (folder / f"{name}.log").open("w")
            process = subprocess.Popen(["ngspice", "-b", "hbm.sp"], cwd=folder / name,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append(((variant, polarity, reference, process), name, log))
        finish(running.pop(0))
    rows.sort(key=lambda row: (row["variant"], row["reference"], row["polarity"]))
    write_csv(folder / "hbm_peaks.csv", rows)
    for row in rows:
        tag = f"{row['variant']}_{'pos' if row['polarity'] == '+' else 'neg'}_{row['reference'].lower()}"
        for key in ("pin_v", "cb_v", "gs_v", "gd_v", "gb_v"):
            print(f"{tag}_{key} = {row[key]:.4g}")


def hbm(arguments):
    started = time.time()
    out = OUT / "hbm"
    command = ["signoff", "sim", CONFIG, "hbm", "--corner", "tt", "--schematic", "--samples", "0",
               "-j", "1", "--out", str(out)]
    if not arguments.folder:
        start_run(ROOT / out)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        (ROOT / OUT / "hbm.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"signoff sim exited {result.returncode}; see {OUT}/hbm.log")
        folder = ROOT / out
        ran = " ".join(command)
    else:
        folder = ROOT / arguments.folder
        ran = f"the run in {arguments.folder}, made by: {' '.join(command)}"
    peaks = sorted((folder / "spec" / "hbm").glob("*/hbm_peaks.csv"))
    if len(peaks) != 1:
        raise MeasurementError(f"{folder}: {len(peaks)} HBM runs, need one")
    with peaks[0].open() as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) != len(HBM_CASES):
        raise MeasurementError(f"{peaks[0]}: {len(rows)} pulses, expected {len(HBM_CASES)}")
    rise, decay = pulse_times()
    stamp = (f"made by scripts/esd_records.py hbm from runs at commit {run_commit(folder)}, "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}")
    comments = [
        stamp, f"runs: {ran} (schematic core, tt)",
        f"pulse: a current into RF_IN, {HBM_PEAK} A peak, 10-90 % rise {rise * 1e9:.1f} ns, "
        f"decay to 1/e {decay * 1e9:.0f} ns (JS-001 2 kV: 1.33 A, 2-10 ns, 130-170 ns); the "
        "reference supply grounded, VDD and VSS joined by the RC-triggered clamp of the kit's "
        "sg13g2_IOPadVdd and the macro's decoupling, other pins floating behind 1 GOhm",
        "variant: with = design/lna.sp; without = a copy in the run folder without the "
        "secondary pair at G",
        "signed peaks (V) over the pulse: pin_v RF_IN to the grounded supply, cb_v across CB, "
        "gs_v, gd_v and gb_v M1's gate to S, to the M1-M2 node DM and to the body (VSS)",
        f"criteria (SG13G2_os_process_spec.pdf rev. 1.2): CB's MIM breakdown BVMIM >= "
        f"{MIM_BREAKDOWN:g} V (2.12); M1's thin oxide has no pulsed rating in the kit, its "
        f"parameters hold to V_GS {OXIDE_RATING} V (2.1)",
        "rests on: the ESD diodes' level-1 series resistance and breakdown (sg13g2_esd.lib, not "
        "rated for snapback or high injection) and one clamp's channel current (sg13_hv_nmos); "
        "the 2 kV rating is the kit's"]
    with HBM_TABLE.open("w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    (ROOT / OUT / "esd_hbm_run.txt").write_text(
        f"{stamp}, {(time.time() - started) / 60:.1f} min; {ran}\n")
    for row in rows:
        print(", ".join(f"{key}={value}" for key, value in row.items()))


# THE PAIRS AT 2.44 GHZ
PAIRS_TABLE = ROOT / "records/esd_pairs.csv"
PAIR_PARAMETERS = ("c_esd1", "r_esd1", "c_esd2", "r_esd2", "c_pin")


def read_parameters(path):
    return rfmeas.read_model_parameters(path, PAIR_PARAMETERS)


def pairs(arguments):
    """The pairs' capacitance and loss, and the pin's capacitance, as the model bench
    fitted them at each corner (its block run of lna_esd at the bias each pair sees)."""
    command = ["signoff", "sim", "signoff/lna.toml", "model", "--corner", ",".join(CORNERS),
               "-j", str(arguments.jobs), "--out", str(OUT / "esd_fits")]
    if arguments.fits:
        folder = ROOT / arguments.fits
        ran = f"the model bench's fits in {arguments.fits}"
    else:
        folder = ROOT / OUT / "esd_fits"
        start_run(folder)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / OUT / "esd_fits.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"the model bench exited {result.returncode}; see "
                                   f"{OUT / 'esd_fits.log'}")
        ran = f"the model bench's fits ({' '.join(command)})"
    rows = []
    for corner in CORNERS:
        values = read_parameters(folder / "spec" / "model" / corner / "model_parameters.txt")
        omega = 2 * math.pi * 2.44e9
        rows.append({"corner": corner,
                     "c_primary_ff": values["c_esd1"] * 1e15, "r_primary_ohm": values["r_esd1"],
                     "q_primary": 1 / (omega * values["c_esd1"] * values["r_esd1"]),
                     "c_secondary_ff": values["c_esd2"] * 1e15, "r_secondary_ohm": values["r_esd2"],
                     "q_secondary": 1 / (omega * values["c_esd2"] * values["r_esd2"]),
                     "c_pin_ff": values["c_pin"] * 1e15})
    stamp = (f"made by scripts/esd_records.py pairs from runs at commit {run_commit(folder)}, "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}")
    write_csv(PAIRS_TABLE, rows, [
        stamp, f"from {ran}, core extracted",
        "each pair as a capacitance in series with a resistance at 2.44 GHz, from an .ac run of "
        "lna_esd with its PAD at 0 V (primary, RF_IN) or at G's bias (secondary), both diodes "
        "to AC ground; c_pin_ff: RF_IN's wire load in design/lna.sp (pad and wiring)"])
    for row in rows:
        print(", ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in row.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("maxin-post", help="figures of one maximum-input run (post line)")
    post.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    run = commands.add_parser("maxin", help="the maximum RF input of each state at the corners")
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--folders", help="signoff run folders to read instead of running")
    bench = commands.add_parser("hbm-bench", help="the HBM pulses at one corner (command bench)")
    bench.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    bench.add_argument("--jobs", type=int, default=2)
    record = commands.add_parser("hbm", help="the HBM record at tt")
    record.add_argument("--folder", help="a signoff run folder to read instead of running")
    fitted = commands.add_parser("pairs", help="the pairs' capacitance and loss at the corners")
    fitted.add_argument("--fits", help="a model bench run folder of the four corners to read "
                                       "(default: run the model bench)")
    fitted.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    actions = {"maxin-post": maxin_post, "maxin": maxin, "hbm-bench": hbm_bench, "hbm": hbm,
               "pairs": pairs}
    try:
        actions[arguments.command](arguments)
    except MeasurementError as error:
        print(f"esd records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
