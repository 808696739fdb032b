#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import model_fit
import rfmeas
from model_fit import FitError, D, G
from rfmeas import MeasurementError

PROJECT_ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
OMEGA = 2 * math.pi * F0
BAND = (2.40e9, 2.48e9)
R_SOURCE = 50.0
R_TERMINATION = 0.1
TONE_DBM = -35.0
TWO_TONES = (2.43e9, 2.45e9)
IM3 = (2 * TWO_TONES[0] - TWO_TONES[1], 2 * TWO_TONES[1] - TWO_TONES[0])
IIP3_WINDOW = (20e-9, 120e-9)
SWEEP_SPAN = 0.05      # V either side of M1's gate bias for the cubic
SWEEP_STEP = 0.0025
GM_LAW_SPAN = 0.01     # V either side of the gate bias for gm's law against the current
KNEE_ABOVE = 0.4       # V of the drain sweep above the bias; it starts at 0
KNEE_STEP = 0.01
# Large signal: M1 swept over its gate from 0.4 V under the bias to 0.55 V over and its
# drain from 0 to 1 V; the cascode over its source from 0 to 0.3 V above DM's bias
M1_GATE = (-0.4, 0.55, 0.025)
M1_DRAIN = (0.0, 1.0, 0.02)
CASCODE_ABOVE = 0.3
CASCODE_STEP = 0.01
DETECTOR_AMPLITUDE = 0.08  # V at RF_OUT, about the -30 dBm test tone at 18 dB
DETECTOR_TONE = 30e-9
DETECTOR_OFF = (20e-9, 30e-9)
DETECTOR_ON = (70e-9, 70e-9 + 49 / F0)
SWITCH_VOLTAGE = 0.65  # VDET with no tone, for the transmission gate's resistance
SWITCH_CURRENT = 10e-6
REPLICA_FORCE = 0.30
# Wake-up: EN low for 1 us from the off state's operating point, then the rise; long
# steps where nothing moves. The final current is read in the last 0.5 us
WAKE_EDGE = 1e-6
WAKE_RISE = 1e-9
WAKE_STOP = 3e-6
WAKE_FINAL = (2.5e-6, 3e-6)
WAKE_MATCH = 0.01      # the restarted core against the operating point's current
EQUATION_TOLERANCE = 0.02  # dB between the compiled model and model_fit.linear_gain
DEVICE_MODELS = ("ind_q10", "cap_cmim", "rsil", "rhigh", "rppd", "cparasitic", "sg13_lv_nmos",
                 "lna_esd")
# The kit's ESD pairs of the top, by the node their PAD is on
ESD_PADS = {"RF_IN": "1", "G": "2"}
# A failed operating point falls back to a transient one, which can leave a reference
# in its zero-current state: that is a failed run here
ERROR_LINE = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*source stepping failed"
                        r"|.*no convergence)", re.IGNORECASE)

# Passives of the top level and the node each is driven from; the others go to ground
PASSIVES = {"XCB": "RF_IN", "XLG": "N1", "XLS": "S", "XLD": "RF_OUT", "XRDQ": "RF_OUT",
            "XCPIN": "RF_IN", "XCPN1": "N1", "XCPO": "RF_OUT"}


class BenchError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {round(value, 4) + 0.0:.10g}", flush=True)


# DESIGN TEXT

def subckt_text(path, name):
    lines = Path(path).read_text().splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    for stop in range(start, len(lines)):
        if lines[stop].lower().startswith(".ends"):
            return lines[start:stop + 1]
    raise BenchError(f"{path}: subcircuit {name} has no .ends")


def instance(lines, name):
    found = [line for line in lines if line.split() and line.split()[0].upper() == name.upper()]
    if len(found) != 1:
        raise BenchError(f"instance {name}: found {len(found)} times in the design")
    return found[0]


def renamed(line, name, nodes):
    """The instance line with a new name and its nodes mapped; unmapped nodes go to 0."""
    fields = line.split()
    model = next((i for i, field in enumerate(fields) if field.lower() in DEVICE_MODELS), None)
    if model is None:
        raise BenchError(f"'{line}': no known device model")
    mapped = [nodes.get(node.upper(), "0") for node in fields[1:model]]
    return " ".join([name] + mapped + fields[model:])


# SIMULATION

def run_ngspice(folder, deck_name, text, seconds=150):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name}: ngspice ran past {seconds} s") from None
    log.write_text(result.stdout + result.stderr)
    note(f"{deck_name}: {time.monotonic() - started:.1f} s")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck_name}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(errors[:3]) + f" (see {log})")
    return log


def header_lines(environment):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(variable):
            raise BenchError(f"{variable} is not set: run through signoff")
        if not Path(environment[variable]).is_file():
            raise BenchError(f"{variable}: {environment[variable]} not found")
    ind = "\n".join(subckt_text(PROJECT_ROOT / "design/ind_q10.sp", "ind_q10"))
    return (f".include {environment['SIGNOFF_HEADER']}\n"
            f".include {environment['SIGNOFF_NETLIST']}\n{ind}\n")


# (a) BLOCK RUNS

def feeds(top, suffix):
    """Copies of Ls and the tank that carry the core's DC, with its current meter."""
    return "\n".join([
        renamed(instance(top, "XLS"), f"XFLS{suffix}", {"S": f"sfeed{suffix}"}),
        renamed(instance(top, "XLD"), f"XFLD{suffix}", {"VDD": "vdd", "RF_OUT": f"dfeed{suffix}"}),
        renamed(instance(top, "XRDQ"), f"XFRDQ{suffix}", {"VDD": "vdd", "RF_OUT": f"dfeed{suffix}"}),
        f"VID{suffix} dfeed{suffix} dchoke{suffix} 0",
    ])


def blocks_deck(head, top, detector):
    passives = []
    for name, driven in PASSIVES.items():
        node = f"p_{name.lower()}"
        passives.append(renamed(instance(top, name), name, {driven: node, "VDD": "0"}))
        passives.append(f"VP_{name} {node} 0 dc 0 ac 1")
    rout = []
    for line in detector:
        fields = line.split()
        if fields and fields[0].upper().startswith("XROUT"):
            nodes = {"VRC": "rtop", "VSS": "0"}
            nodes.update({node.upper(): f"r_{node.lower()}" for node in fields[1:3]
                          if node.upper() not in nodes})
            rout.append(renamed(line, fields[0], nodes))
    if not rout:
        raise BenchError("lna_det: no R_out resistors (XROUT*) found")
    drives = []
    for port in model_fit.PORTS:
        drives += [f"alter v{port} ac=1", f"ac lin 1 {F0:g} {F0:g}",
                   f"wrdata y_{port}.txt v(g) v(s) v(d) i(vg) i(vs) i(vd)", f"alter v{port} ac=0"]
    noise = []
    for port in model_fit.PORTS:
        noise += [f"noise v({port}) vg lin 1 {F0:g} {F0:g}",
                  f"wrdata noise_{port}.txt onoise_spectrum"]
    passive_columns = " ".join(f"i(vp_{name.lower()})" for name in PASSIVES)
    return f"""model blocks: core admittances and noise, switch, R_out, passives
{head}
VDD vdd 0 {{vdd}}
VON on 0 {{vdd}}

* CORE WITH ITS BIAS
* Ports end in 0.1 ohm, noiseless, behind a 1 F block; 1 H chokes carry the DC
* through copies of Ls and the tank, so the core sits at its amplifier bias
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g s d ib 0 vdet 0 irep vdd lna_core
RTG g gx {R_TERMINATION} noisy=0
CTG gx gy 1
VG gy 0 dc 0 ac 0
RTS s sx {R_TERMINATION} noisy=0
CTS sx sy 1
VS sy 0 dc 0 ac 0
LCS s sfeed 1
RTD d dx {R_TERMINATION} noisy=0
CTD dx dy 1
VD dy 0 dc 0 ac 0
LCD dchoke d 1
{feeds(top, "")}

* DETECTOR SWITCH: VDET forced, 10 uA drawn from TEST
XMUX vdd 0 vdet4 0 test4 on 0 lna_mux
VV4 vdet4 0 {SWITCH_VOLTAGE}
IT4 test4 0 {SWITCH_CURRENT}

* R_OUT of the detector
VR rtop 0 1
{chr(10).join(rout)}

* PASSIVES OF THE TOP LEVEL
{chr(10).join(passives)}

.control
set wr_singlescale
set wr_vecnames
op
let vds0 = v(d) - v(s)
let icore = i(vid)
let rsw = ({SWITCH_VOLTAGE} - v(test4)) / {SWITCH_CURRENT}
let rout = -1 / i(vr)
echo "vg0 = $&v(g)"
echo "vds0 = $&vds0"
echo "vd0 = $&v(d)"
echo "vs0 = $&v(s)"
echo "vdm0 = $&v(xcore.dm)"
echo "icore = $&icore"
echo "rsw = $&rsw"
echo "rout = $&rout"
ac lin 1 {F0:g} {F0:g}
wrdata passives.txt {passive_columns}
{chr(10).join(drives)}
{chr(10).join(noise)}
.endc
.end
"""


def low_gain_deck(head, top):
    drives = []
    for port in model_fit.PORTS:
        drives += [f"alter v{port} ac=1", f"ac lin 1 {F0:g} {F0:g}",
                   f"wrdata y_lo_{port}.txt v(g) v(s) v(d) i(vg) i(vs) i(vd)",
                   f"alter v{port} ac=0"]
    noise = []
    for port in model_fit.PORTS:
        noise += [f"noise v({port}) vg lin 1 {F0:g} {F0:g}",
                  f"wrdata noise_lo_{port}.txt onoise_spectrum"]
    return f"""model blocks: core admittances and noise in low gain
{head}
VDD vdd 0 {{vdd}}

* CORE WITH ITS BIAS, GAIN AT VSS
* As in blocks.sp; VIS meters the current out of S, VID the current into D
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g s d ib 0 vdet 0 irep 0 lna_core
RTG g gx {R_TERMINATION} noisy=0
CTG gx gy 1
VG gy 0 dc 0 ac 0
RTS s sx {R_TERMINATION} noisy=0
CTS sx sy 1
VS sy 0 dc 0 ac 0
LCS s smeter 1
VIS smeter sfeed 0
RTD d dx {R_TERMINATION} noisy=0
CTD dx dy 1
VD dy 0 dc 0 ac 0
LCD dchoke d 1
{feeds(top, "")}

.control
set wr_singlescale
set wr_vecnames
op
let vds0_lo = v(d) - v(s)
let id_lo = i(vid)
let is_lo = i(vis)
echo "vds0_lo = $&vds0_lo"
echo "vd0_lo = $&v(d)"
echo "id_lo = $&id_lo"
echo "is_lo = $&is_lo"
{chr(10).join(drives)}
{chr(10).join(noise)}
.endc
.end
"""


def sweep_deck(head, top, vg0):
    return f"""model blocks: drain current against M1's gate voltage
{head}
VDD vdd 0 {{vdd}}
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g sfeed dchoke ib 0 vdet 0 irep vdd lna_core
VG g 0 {vg0:.6g}
{feeds(top, "")}

.control
set wr_singlescale
set wr_vecnames
dc vg {vg0 - SWEEP_SPAN - SWEEP_STEP:.6g} {vg0 + SWEEP_SPAN + SWEEP_STEP:.6g} {SWEEP_STEP:g}
wrdata sweep.txt i(vid)
.endc
.end
"""


def knee_deck(head, top, vg0, vd0):
    return f"""model blocks: drain current against the drain voltage at M1's gate bias
{head}
VDD vdd 0 {{vdd}}
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g sfeed d ib 0 vdet 0 irep vdd lna_core
VG g 0 {vg0:.6g}
VD d 0 {vd0:.6g}
{renamed(instance(top, "XLS"), "XFLS", {"S": "sfeed"})}

.control
set wr_singlescale
set wr_vecnames
dc vd 0 {vd0 + KNEE_ABOVE:.6g} {KNEE_STEP:g}
let vds = v(d) - v(sfeed)
let id = -i(vd)
wrdata knee.txt vds id
.endc
.end
"""


def devices_deck(head, core, vgs0, vd0, vdm0):
    """M1 and the cascode's fingers on, each alone, swept at DC: M1 over gate and drain
    with its source at VSS; the cascode (M2A and M2B, gates at CG's DC, which is VDD)
    over its source with its drain at D's bias."""
    m1 = renamed(instance(core, "XM1"), "XLM1", {"DM": "d1", "G": "g1"})
    cascode = [renamed(instance(core, name), f"XL{name[1:]}", {"D": "d2", "CG": "vdd",
                                                               "GH": "vdd", "DM": "s2"})
               for name in ("XM2A", "XM2B")]
    return f"""model blocks: M1 and the cascode at DC
{head}
VDD vdd 0 {{vdd}}
VG1 g1 0 {vgs0:.6g}
VD1 d1 0 0
{m1}
VD2 d2 0 {vd0:.6g}
VS2 s2 0 {vdm0:.6g}
{chr(10).join(cascode)}

.control
set wr_singlescale
set wr_vecnames
dc vd1 {M1_DRAIN[0]:g} {M1_DRAIN[1]:g} {M1_DRAIN[2]:g} vg1 {vgs0 + M1_GATE[0]:.6g} {vgs0 + M1_GATE[1]:.6g} {M1_GATE[2]:g}
let vg = v(g1)
let id = -i(vd1)
wrdata m1.txt vg id
dc vs2 0 {vdm0 + CASCODE_ABOVE:.6g} {CASCODE_STEP:g}
let id = i(vs2)
wrdata cascode.txt id
.endc
.end
"""


def netlist_subckt(path, name, seen=None):
    """A subcircuit's lines from a netlist or the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen or not path.is_file():
        raise BenchError(f"{path}: not found while looking for {name}")
    seen.add(path.resolve())
    lines = path.read_text().splitlines()
    if any(line.lower().split()[:2] == [".subckt", name.lower()] for line in lines):
        return subckt_text(path, name)
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            included = Path(fields[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            try:
                return netlist_subckt(included, name, seen)
            except BenchError:
                continue
    raise BenchError(f"{path}: no subcircuit {name}")


def dm_deck(head, top, core):
    """The core as signed off, with DM brought out: DM's admittance with G, S and D held
    at AC ground, and the current DM drives into G, the core at its amplifier bias."""
    fields = core[0].split()
    exposed = [" ".join(fields[:1] + ["lna_core_dm"] + fields[2:] + ["DM"])] + core[1:]
    return f"""model blocks: DM's admittance
{head}
{chr(10).join(exposed)}
VDD vdd 0 {{vdd}}
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g s d ib 0 vdet 0 irep vdd dm lna_core_dm
RTG g gx {R_TERMINATION} noisy=0
CTG gx gy 1
VGM gy 0 0
RTS s sx {R_TERMINATION} noisy=0
CTS sx 0 1
LCS s sfeed 1
RTD d dx {R_TERMINATION} noisy=0
CTD dx 0 1
LCD dchoke d 1
IDM 0 dm dc 0 ac 1
{feeds(top, "")}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {F0:g} {F0:g}
wrdata dm.txt v(dm) i(vgm)
.endc
.end
"""


def fit_large_signal(folder, values):
    """M1's and the cascode's laws, DM's capacitance, and the bias they act about."""
    vgs0 = values["vg0"] - values["vs0"]
    vds10 = values["vdm0"] - values["vs0"]
    m1 = rfmeas.read_wrdata(folder / "m1.txt", min_points=50)
    law, rms1 = model_fit.m1_law_parameters(m1.column("vg"), m1.scale, m1.column("id"), vgs0,
                                            vds10)
    cascode = rfmeas.read_wrdata(folder / "cascode.txt", min_points=20)
    law2, rms2 = model_fit.cascode_law_parameters(cascode.scale, cascode.column("id"),
                                                  values["vdm0"])
    law.update(law2)
    phasors = model_fit.complex_at(folder / "dm.txt", ["v(dm)", "i(vgm)"], F0)
    if phasors["v(dm)"] == 0:
        raise FitError("dm.txt: DM does not move")
    y_dm = 1 / phasors["v(dm)"]
    if not y_dm.imag > 0:
        raise FitError(f"DM's admittance {y_dm:.4g} S is not capacitive")
    # DM's current into G leaves through G's termination and VGM
    y_gdm = phasors["i(vgm)"] / phasors["v(dm)"]
    if not y_gdm.imag > 0:
        raise FitError(f"DM's transadmittance to G {y_gdm:.4g} S is not capacitive")
    law.update({"v_gs0": vgs0, "v_ds10": vds10, "v_dm0": values["vdm0"],
                "c_dm": y_dm.imag / OMEGA, "c_gd1": y_gdm.imag / OMEGA,
                "w_nl": model_fit.LOCAL_WINDOW})
    sweep = rfmeas.read_wrdata(folder / "sweep.txt", min_points=9)
    law["d_g2"], law["d_g3"] = model_fit.local_terms(sweep.scale - values["vg0"],
                                                     sweep.column("i(vid)"), law, SWEEP_SPAN)
    # the laws' own bias point against the block's
    i1 = float(model_fit.m1_current(vgs0, vds10, law))
    i2 = float(model_fit.cascode_current(values["vdm0"], law))
    note(f"large signal: M1's law rms {100 * rms1:.2f} %, the cascode's {100 * rms2:.2f} % "
         f"(of I + {model_fit.LAW_FLOOR * 1e3:g} mA); at the bias M1 {i1 * 1e3:.3f} mA, the "
         f"cascode {i2 * 1e3:.3f} mA, the core {values['icore'] * 1e3:.3f} mA; DM: "
         f"{values['vdm0']:.4f} V, {y_dm.real * 1e3:.2f} mS and {y_dm.imag / OMEGA * 1e15:.1f} fF, "
         f"{y_gdm.imag / OMEGA * 1e15:.1f} fF to G; "
         f"local square {law['d_g2'] * 1e3:.2f} mA/V^2, cube {law['d_g3'] * 1e3:.2f} mA/V^3")
    return law


def esd_instances(top):
    """The top's lna_esd instances by their PAD node; one at RF_IN and one at G."""
    found = {}
    for line in top:
        fields = line.split()
        if len(fields) > 4 and fields[0].upper().startswith("X") and fields[-1].lower() == "lna_esd":
            pad = fields[1].upper()
            if pad in found:
                raise BenchError(f"two lna_esd instances at {pad}")
            found[pad] = line
    if sorted(found) != sorted(ESD_PADS):
        raise BenchError(f"lna_esd at {', '.join(sorted(found)) or 'no node'}; the model has "
                         f"a pair at {' and '.join(ESD_PADS)}")
    return found


def esd_deck(head, top, vg0):
    """Each ESD pair alone at the bias it sees in the amplifier: the primary's PAD at
    0 V (RF_IN behind CB, DC-returned by the source), the secondary's at G's bias."""
    lines = []
    for pad, index in ESD_PADS.items():
        bias = 0.0 if pad == "RF_IN" else vg0
        lines += [renamed(esd_instances(top)[pad], f"XE{index}", {pad: f"pe{index}", "VDD": "vdd"}),
                  f"VPE{index} pe{index} 0 dc {bias:.6g} ac 1"]
    columns = " ".join(f"i(vpe{index})" for index in ESD_PADS.values())
    return f"""model blocks: the ESD pairs at their bias
{head}
VDD vdd 0 {{vdd}}
{chr(10).join(lines)}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {F0:g} {F0:g}
wrdata esd.txt {columns}
.endc
.end
"""


def fit_esd(folder):
    """Each pair as a capacitance in series with a resistance at F0."""
    columns = [f"i(vpe{index})" for index in ESD_PADS.values()]
    phasors = model_fit.complex_at(folder / "esd.txt", columns, F0)
    parameters = {}
    for pad, index in ESD_PADS.items():
        # driven with 1 V: the pair's admittance is minus the source current
        admittance = -phasors[f"i(vpe{index})"]
        if admittance == 0 or not (1 / admittance).imag < 0:
            raise FitError(f"the ESD pair at {pad} is not capacitive ({admittance:.4g} S)")
        resistance, capacitance = model_fit.series_element(1 / admittance, OMEGA)
        parameters[f"r_esd{index}"], parameters[f"c_esd{index}"] = resistance, capacitance
        note(f"ESD pair at {pad}: {capacitance * 1e15:.2f} fF in series with {resistance:.3f} ohm "
             f"(Q {1 / (OMEGA * capacitance * resistance):.0f})")
    return parameters


# What drives TEST into the tester's force: the figure's name, the deck's title, the
# core's DET_EN and REP_EN, and the mux's SW_DET and SW_REP
PIN_SOURCES = {
    "replica": ("irep", "bias replica", "0 vdet on", "0 on"),
    "follower": ("ifol", "detector follower", "on vdet 0", "on 0"),
}


def pin_deck(head, top, source):
    name, title, core_controls, mux_controls = PIN_SOURCES[source]
    return f"""model blocks: {title} through the mux into the tester's 0.30 V
{head}
VDD vdd 0 {{vdd}}
VON on 0 {{vdd}}
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g sfeed dchoke ib {core_controls} irep vdd lna_core
XMUX vdd 0 vdet irep test {mux_controls} lna_mux
VT test 0 {REPLICA_FORCE}
{feeds(top, "")}

.control
op
let {name} = i(vt)
echo "{name} = $&{name}"
.endc
.end
"""


def wake_deck(head, top):
    edge = WAKE_EDGE + WAKE_RISE / 2
    return f"""model blocks: the core current's wake-up as EN rises
{head}
VDD vdd 0 {{vdd}}
* Supply up throughout; EN low, then up at {edge * 1e6:g} us
VEN en 0 pwl(0 0 {WAKE_EDGE:g} 0 {WAKE_EDGE + WAKE_RISE:g} {{vdd}})
XBIAS vdd 0 en ib lna_bias
XCORE vdd 0 g sfeed dchoke ib 0 vdet 0 irep vdd lna_core
* The gate settles through RG into CB, which the top returns to VSS through the source
{renamed(instance(top, "XCB"), "XWCB", {"N1": "g"})}
{feeds(top, "")}

.control
set wr_singlescale
set wr_vecnames
save i(vid)
tran 2n {WAKE_STOP:g} 0 20n
wrdata wake.txt i(vid)
.endc
.end
"""


def fit_wake(folder, icore):
    table = rfmeas.read_wrdata(folder / "wake.txt", min_points=50)
    if table.scale_name != "time":
        raise FitError("wake.txt: scale is not time")
    edge = WAKE_EDGE + WAKE_RISE / 2
    tau, final, settle = model_fit.wake_parameters(table.scale, table.column("i(vid)"), edge,
                                                   WAKE_FINAL)
    if abs(final / icore - 1) > WAKE_MATCH:
        raise FitError(f"the core restarts to {final * 1e3:.4g} mA against "
                       f"{icore * 1e3:.4g} mA at the operating point")
    note(f"wake-up: 63 % at {tau * 1e6:.3f} us, within 2 % at {settle * 1e6:.3f} us after EN "
         f"(the model's lag: {math.log(50) * tau * 1e6:.3f} us)")
    return tau


def port_admittance(folder, prefix):
    """The core's 3 x 3 admittance at F0 from the runs that drive one port each
    (PREFIX_g.txt, PREFIX_s.txt, PREFIX_d.txt)."""
    voltages = np.zeros((3, 3), dtype=complex)
    currents = np.zeros((3, 3), dtype=complex)
    for column, port in enumerate(model_fit.PORTS):
        phasors = model_fit.complex_at(folder / f"{prefix}_{port}.txt",
                                       ["v(g)", "v(s)", "v(d)", "i(vg)", "i(vs)", "i(vd)"], F0)
        voltages[:, column] = [phasors[f"v({p})"] for p in model_fit.PORTS]
        # ngspice's source current flows into its + node; the port takes the opposite
        currents[:, column] = [-phasors[f"i(v{p})"] for p in model_fit.PORTS]
    return model_fit.admittance_matrix(voltages, currents)


def port_noise(folder, prefix, admittance):
    """The core's short-circuit noise currents at F0 from the output noise of each port
    across R_TERMINATION (PREFIX_g.txt, PREFIX_s.txt, PREFIX_d.txt)."""
    noise_voltage = []
    for port in model_fit.PORTS:
        name = f"{prefix}_{port}.txt"
        table = rfmeas.read_wrdata(folder / name)
        noise_voltage.append(float(abs(rfmeas.value_at(
            table.scale, table.column("onoise_spectrum"), F0, name))))
    return model_fit.short_circuit_noise(admittance, R_TERMINATION, noise_voltage)


def fit_blocks(folder):
    values = model_fit.read_values(folder / "blocks.log",
                                   ["vg0", "vds0", "vd0", "vs0", "vdm0", "icore", "rsw", "rout"])
    values.update(model_fit.read_values(folder / "replica.log", ["irep"]))
    values.update(model_fit.read_values(folder / "follower.log", ["ifol"]))
    admittance = port_admittance(folder, "y")
    core, residual = model_fit.core_parameters(admittance, OMEGA)
    noise = port_noise(folder, "noise", admittance)

    sweep = rfmeas.read_wrdata(folder / "sweep.txt", min_points=9)
    cubic = model_fit.cubic_coefficients(sweep.scale, sweep.column("i(vid)"),
                                         values["vg0"], SWEEP_SPAN)
    drain = rfmeas.read_wrdata(folder / "knee.txt", min_points=20)
    knee = model_fit.knee_parameters(drain.column("vds"), drain.column("id"), values["vds0"],
                                     KNEE_ABOVE)
    n_gm = model_fit.gm_exponent(sweep.scale, sweep.column("i(vid)"), values["vg0"],
                                 GM_LAW_SPAN)

    phasors = model_fit.complex_at(folder / "passives.txt",
                                   [f"i(vp_{name.lower()})" for name in PASSIVES], F0)
    # each passive is driven with 1 V: its admittance is minus the source current
    admittances = {name: -phasors[f"i(vp_{name.lower()})"] for name in PASSIVES}
    passives = {}
    passives["r_b"], passives["c_b"] = model_fit.series_element(1 / admittances["XCB"], OMEGA)
    passives["r_lg"], passives["l_g"] = model_fit.series_element(1 / admittances["XLG"], OMEGA)
    passives["r_ls"], passives["l_s"] = model_fit.series_element(1 / admittances["XLS"], OMEGA)
    passives["r_ld"], passives["l_d"] = model_fit.series_element(1 / admittances["XLD"], OMEGA)
    rdq = admittances["XRDQ"]
    if not rdq.real > 0:
        raise FitError("Rdq: no positive conductance")
    passives["r_dq"] = 1 / rdq.real
    passives["c_pin"] = model_fit.shunt_capacitance(admittances["XCPIN"], OMEGA)
    passives["c_n1"] = model_fit.shunt_capacitance(admittances["XCPN1"], OMEGA)
    passives["c_out_extra"] = (model_fit.shunt_capacitance(admittances["XCPO"], OMEGA)
                               + max(rdq.imag, 0) / OMEGA)
    bias = {"i_core": values["icore"], "v_ds0": values["vds0"], "v_d0": values["vd0"],
            "i_rep": values["irep"], "r_sw": values["rsw"], "i_fol": values["ifol"]}
    for name in ("i_core", "i_rep", "r_sw", "i_fol"):
        if not bias[name] > 0:
            raise FitError(f"{name} = {bias[name]:g} is not positive")
    if not values["rout"] > 0:
        raise FitError(f"R_out = {values['rout']:g} is not positive")
    note(f"core: the source charge's response to the gate is {100 * residual:.1f} % of gm; "
         f"cubic g1 {cubic[0] * 1e3:.2f} mS, g3/g1 {cubic[2] / cubic[0]:.3g} 1/V^2; "
         f"knee {knee[0] * 1e3:.1f} mV, n {knee[1]:.3f}, rms misfit {100 * knee[2]:.2f} % of I_D; "
         f"gm ~ I_D^{n_gm:.3f}")
    return core, noise, passives, bias, cubic, knee, n_gm, values


def fit_low_gain(folder, core, icore):
    """The low-gain branches, shares and noise from low_gain_deck's run."""
    values = model_fit.read_values(folder / "low_gain.log",
                                   ["vds0_lo", "vd0_lo", "id_lo", "is_lo"])
    admittance = port_admittance(folder, "y_lo")
    low, share = model_fit.steered_core_parameters(admittance, core, OMEGA)
    noise = port_noise(folder, "noise_lo", admittance)
    a_dc = model_fit.dc_share(values["id_lo"], values["is_lo"])
    low.update({"a_sig": share, "a_dc": a_dc, "v_ds0_lo": values["vds0_lo"],
                "v_d0_lo": values["vd0_lo"], "i_nd2_lo": noise[D], "i_ng2_lo": noise[G]})
    note(f"low gain: {100 * share:.2f} % of gm and {100 * a_dc:.2f} % of the DC reach D; "
         f"the current out of S is {values['is_lo'] * 1e3:.4g} mA against "
         f"{icore * 1e3:.4g} mA into D in high gain")
    return low


def detector_deck(head, vd0):
    period = 1 / F0
    end = DETECTOR_ON[1]
    return f"""model blocks: detector step at RF_OUT
{head}
VDD vdd 0 {{vdd}}
VON on 0 {{vdd}}
XBIAS vdd 0 vdd ib lna_bias
XCORE vdd 0 g 0 d ib on vdet 0 irep vdd lna_core
* RF_OUT held at its bias; the tone starts at {DETECTOR_TONE * 1e9:g} ns
VDRV d 0 sin({vd0:.6g} {DETECTOR_AMPLITUDE} {F0:g} {DETECTOR_TONE:g})

.control
set wr_singlescale
set wr_vecnames
save v(vdet)
* The trapezoidal rule, steps up to an eighth of a period: k_det within 0.5 % and tau_det equal
* to gear's at 40 points a period at tt, in 1896 points against 8797
option method=trap
tran {period / 40:.4g} {end:.6g} 0 {period / 8:.4g}
wrdata detector.txt v(vdet)
.endc
.end
"""


def fit_detector(folder, rout):
    table = rfmeas.read_wrdata(folder / "detector.txt", min_points=100)
    if table.scale_name != "time":
        raise FitError("detector.txt: scale is not time")
    detector = model_fit.detector_parameters(table.scale, table.column("v(vdet)"),
                                             DETECTOR_AMPLITUDE, F0, DETECTOR_TONE,
                                             DETECTOR_OFF, DETECTOR_ON)
    detector["r_out"] = rout
    return detector


# (c) THE MODEL

def model_deck(osdi, parameters, vdd, temperature):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    amplitude = math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (TONE_DBM / 10))
    return f"""model run: gain, match, noise and two tones
.param vdd={vdd:g}
.temp {temperature:g}
.model lna_fit lna_model {values}
VDD vdd 0 {{vdd}}
VS src 0 dc 0 ac 1
RS src rf_in {R_SOURCE:g} noisy=0
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p
N1 vdd 0 rf_in rf_out test 0 0 0 0 vdd vdd lna_fit

* LOW GAIN, a copy with GAIN at VSS
VSL srcl 0 dc 0 ac 1
RSL srcl rf_inl {R_SOURCE:g} noisy=0
CLL rf_outl 0 150f
RTESTL testl 0 1meg
CTESTL testl 0 2p
N3 vdd 0 rf_inl rf_outl testl 0 0 0 0 vdd 0 lna_fit

* TWO TONES, a copy of the amplifier
VT1 emf1 0 sin(0 {amplitude:.6g} {TWO_TONES[0]:g})
VT2 emf2 emf1 sin(0 {amplitude:.6g} {TWO_TONES[1]:g})
RS2 emf2 rf_in2 {R_SOURCE:g}
CL2 rf_out2 0 150f
RTEST2 test2 0 1meg
N2 vdd 0 rf_in2 rf_out2 test2 0 0 0 0 vdd vdd lna_fit

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 81 2.36e9 2.52e9
wrdata model_ac.txt v(rf_in) v(rf_out) v(rf_inl) v(rf_outl)
noise v(rf_out) vs lin 1 {F0:g} {F0:g}
wrdata model_noise.txt onoise_spectrum
tran 5p {IIP3_WINDOW[1]:g} 0 5p
wrdata model_tran.txt v(rf_out2)
.endc
.end
"""


def model_figures(folder):
    ac = rfmeas.read_wrdata(folder / "model_ac.txt", min_points=3)
    rf_in, rf_out = ac.column("v(rf_in)"), ac.column("v(rf_out)")
    gain = 20 * math.log10(abs(rfmeas.value_at(ac.scale, rf_out / rf_in, F0, "model gain")))
    s11_db = 20 * np.log10(np.abs(2 * rf_in - 1))
    s11 = -rfmeas.minimum_in_band(ac.scale, -s11_db, *BAND)[0]
    noise = rfmeas.read_wrdata(folder / "model_noise.txt")
    onoise = abs(rfmeas.value_at(noise.scale, noise.column("onoise_spectrum"), F0, "model noise"))
    response = abs(rfmeas.value_at(ac.scale, rf_out, F0, "model response"))
    nf = rfmeas.noise_figure_db(onoise, response, R_SOURCE)
    tran = rfmeas.read_wrdata(folder / "model_tran.txt", min_points=100)
    tones = rfmeas.tone_phasors(tran.scale, tran.column("v(rf_out2)"),
                                list(TWO_TONES) + list(IM3), *IIP3_WINDOW)
    iip3 = rfmeas.iip3_dbm(TONE_DBM, *tones)[0]
    low = ac_figures(ac, "v(rf_inl)", "v(rf_outl)", "model low gain")
    return gain, nf, s11, iip3, low


def ac_figures(ac, input_column, output_column, what):
    """Gain at 2.44 GHz and worst S11 in the band of one .ac run (source EMF 1 V)."""
    rf_in, rf_out = ac.column(input_column), ac.column(output_column)
    gain = 20 * math.log10(abs(rfmeas.value_at(ac.scale, rf_out / rf_in, F0, what)))
    s11_db = 20 * np.log10(np.abs(2 * rf_in - 1))
    s11 = -rfmeas.minimum_in_band(ac.scale, -s11_db, *BAND)[0]
    return gain, s11


# (d) THE TRANSISTOR AMPLIFIER

def amplifier_deck(head, top):
    lna = "\n".join(top)
    return f"""transistor amplifier: gain at 2.44 GHz, as the sparam bench
{head}
{lna}
VDD vdd 0 {{vdd}}
VRST rst_drv 0 0
RRST rst_drv rst_n 1k
VCLK clk_drv 0 0
RCLK clk_drv clk 1k
VTEN ten_drv 0 0
RTEN ten_drv test_en 1k
VSEL sel_drv 0 0
RSEL sel_drv sel 1k
VEN en_drv 0 {{vdd}}
REN en_drv en 1k
VGAIN gain_drv 0 {{vdd}}
RGAIN gain_drv gain 1k
VS src 0 dc 0 ac 1
RS src rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p
XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
ac lin 81 2.36e9 2.52e9
wrdata amp_ac.txt v(rf_in) v(rf_out)
* LOW GAIN: the operating point is solved again with GAIN at VSS
alter vgain dc = 0
ac lin 81 2.36e9 2.52e9
wrdata amp_ac_lo.txt v(rf_in) v(rf_out)
.endc
.end
"""


def amplifier_figures(folder):
    ac = rfmeas.read_wrdata(folder / "amp_ac.txt", min_points=3)
    rf_in, rf_out = ac.column("v(rf_in)"), ac.column("v(rf_out)")
    gain = 20 * math.log10(abs(rfmeas.value_at(ac.scale, rf_out / rf_in, F0, "amplifier gain")))
    s11_db = 20 * np.log10(np.abs(2 * rf_in - 1))
    s11 = -rfmeas.minimum_in_band(ac.scale, -s11_db, *BAND)[0]
    low = ac_figures(rfmeas.read_wrdata(folder / "amp_ac_lo.txt", min_points=3),
                     "v(rf_in)", "v(rf_out)", "amplifier low gain")
    return gain, s11, low


def compile_model(folder):
    source = PROJECT_ROOT / "model/lna.va"
    osdi = folder / "lna.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return osdi


def main():
    parser = argparse.ArgumentParser(
        description="fit the model from block runs at one corner, run it, and compare its "
                    "gain with the transistor amplifier's")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    started = time.monotonic()
    environment = os.environ
    named = arguments.dir or environment.get("SIGNOFF_DIR")
    if not named or not Path(named).is_dir():
        raise BenchError("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(named).resolve()
    for variable in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if environment.get(variable) is None:
            raise BenchError(f"{variable} is not set: run through signoff")
    head = header_lines(environment)
    top = subckt_text(PROJECT_ROOT / "design/lna.sp", "lna")
    detector_text = subckt_text(PROJECT_ROOT / "design/lna_det.sp", "lna_det")

    # (a) blocks, (b) the fit
    log = run_ngspice(folder, "blocks.sp", blocks_deck(head, top, detector_text))
    vg0 = model_fit.read_values(log, ["vg0"])["vg0"]
    run_ngspice(folder, "sweep.sp", sweep_deck(head, top, vg0))
    vd0 = model_fit.read_values(log, ["vd0"])["vd0"]
    run_ngspice(folder, "knee.sp", knee_deck(head, top, vg0, vd0))
    for source in PIN_SOURCES:
        run_ngspice(folder, f"{source}.sp", pin_deck(head, top, source))
    run_ngspice(folder, "wake.sp", wake_deck(head, top))
    run_ngspice(folder, "low_gain.sp", low_gain_deck(head, top))
    core_lines = subckt_text(PROJECT_ROOT / "design/lna_core.sp", "lna_core")
    bias_values = model_fit.read_values(log, ["vg0", "vs0", "vdm0"])
    run_ngspice(folder, "devices.sp", devices_deck(
        head, core_lines, bias_values["vg0"] - bias_values["vs0"], vd0, bias_values["vdm0"]))
    run_ngspice(folder, "dm.sp", dm_deck(
        head, top, netlist_subckt(environment["SIGNOFF_NETLIST"], "lna_core")))
    core, noise, passives, bias, cubic, knee, n_gm, values = fit_blocks(folder)
    run_ngspice(folder, "esd.sp", esd_deck(head, top, values["vg0"]))
    passives.update(fit_esd(folder))
    large = fit_large_signal(folder, values)
    low = fit_low_gain(folder, core, values["icore"])
    tau_wake = fit_wake(folder, values["icore"])
    run_ngspice(folder, "detector.sp", detector_deck(head, values["vd0"]))
    detector = fit_detector(folder, values["rout"])
    parameters = model_fit.model_parameters(core, noise, passives, bias, detector, large,
                                            knee, {"tau_wake": tau_wake, "n_gm": n_gm}, low)
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in sorted(parameters.items())))

    # (c) the model at the same corner
    osdi = compile_model(folder)
    deck = model_deck(osdi, parameters, float(environment["SIGNOFF_VDD"]),
                      float(environment["SIGNOFF_TEMP"]))
    run_ngspice(folder, "model.sp", deck)
    gain, nf, s11, iip3, (gain_lo, s11_lo) = model_figures(folder)
    for control, compiled in ((1.0, gain), (0.0, gain_lo)):
        equations = 20 * math.log10(abs(model_fit.linear_gain(parameters, F0,
                                                              control=control)[0]))
        if abs(compiled - equations) > EQUATION_TOLERANCE:
            raise BenchError(f"the compiled model gives {compiled:.3f} dB where its equations "
                             f"give {equations:.3f} dB ({'high' if control else 'low'} gain): "
                             "OpenVAF or ngspice lost a term")

    # (d) the transistors
    run_ngspice(folder, "amplifier.sp", amplifier_deck(head, top))
    gain_transistor, s11_transistor, (gain_lo_transistor, s11_lo_transistor) = \
        amplifier_figures(folder)
    note(f"transistors: gain {gain_transistor:.3f} dB, S11 {s11_transistor:.2f} dB; "
         f"model: gain {gain:.3f} dB, S11 {s11:.2f} dB, NF {nf:.2f} dB, IIP3 {iip3:.1f} dBm "
         "(two-tone model transient)")
    note(f"low gain: transistors: gain {gain_lo_transistor:.3f} dB, S11 "
         f"{s11_lo_transistor:.2f} dB; model: gain {gain_lo:.3f} dB, S11 {s11_lo:.2f} dB")
    note(f"run time {time.monotonic() - started:.0f} s")

    figure("gain_error_db", abs(gain - gain_transistor))
    figure("gain_db", gain)
    figure("nf_db", nf)
    figure("s11_db", s11)
    figure("iip3_dbm", iip3)
    figure("wake_tau_us", 1e6 * tau_wake)
    figure("gain_transistor_db", gain_transistor)
    figure("gain_lo_error_db", abs(gain_lo - gain_lo_transistor))
    figure("gain_lo_db", gain_lo)
    figure("gain_lo_transistor_db", gain_lo_transistor)
    figure("s11_lo_db", s11_lo)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
