#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class NoiseParameters:
    gamma: float
    alpha: float
    delta: float
    c: float  # magnitude of the gate-drain noise correlation


LONG_CHANNEL = NoiseParameters(gamma=2 / 3, alpha=1.0, delta=4 / 3, c=0.395)

# Velocity saturation at 130 nm raises gamma and lowers alpha, and delta
# tracks 2 gamma. The kit's own drain noise gives gamma/alpha of about 0.8
# (device table), so 1.25 here is the pessimistic side.
DESIGN_NOISE = NoiseParameters(gamma=1.0, alpha=0.8, delta=2.0, c=0.4)


@dataclass(frozen=True)
class Inputs:
    frequency: float = 2.44e9
    source_resistance: float = 50.0
    gate_inductor_q: float = 10.0
    source_inductor_q: float = 10.0
    load_inductor_q: float = 10.0
    core_current: float = 3.3e-3
    supply: float = 1.2
    iip3_target_dbm: float = -12.0
    gain_target_db: float = 19.0
    block_capacitance: float = 5e-12  # CB, X = 13 ohm at f0
    mim_resistance: float = 0.055  # series R of the kit's cap_cmim
    wire_resistance: float = 0.1  # CB feed
    bias_resistance: float = 20e3  # RG, rhigh
    # Salicided gate poly as the kit's rsil (rsh_rsil, typical). The kit's RF MOS
    # model carries rshg = 3 ohm/sq, so 7 ohm/sq errs on the side of more fingers.
    gate_sheet_resistance: float = 7.0
    gate_length: float = 0.13e-6
    finger_width: float = 2.5e-6  # as in the device sweep, since C'gs moves with it
    gate_resistance_max: float = 2.0
    mirror_current_max: float = 0.2e-3  # of the 0.25 mA bias budget
    mirror_ratio_max: int = 20
    mirror_fingers_min: int = 2
    miller_factor: float = 2.0  # cascode holds the M1 drain gain near -1
    tank_capacitance: float = 250e-15  # 150 fF load, 50 fF tap, drain and wiring
    vth_mismatch: float = 3.9e-9  # V m, the kit's sg13g2_lv_nmos_delvto_mm
    # The pin ahead of CB: a shunt capacitance (pad, wiring, the primary ESD pair) and, for
    # each diode of the pair, its capacitance and series resistance as (C_d, r_s). It is an
    # admittance across the source, not a series loss and not part of Ct.
    pin_capacitance: float = 0.0
    pin_diodes: tuple = ()
    # The secondary pair at G: its capacitance is part of Ct, so Cext is smaller by as much.
    gate_protection_capacitance: float = 0.0
    q_in_values: tuple = field(default_factory=lambda: tuple(np.round(np.arange(0.5, 5.0001, 0.01), 2)))
    density_points: int = 200
    flat_tolerance_db: float = 0.05


# The macro's input as drawn: RF_IN's pad with its ring and wiring (80 fF, design/lna.sp)
# and the primary pair at RF_IN, its VDD diode 1.2 V reversed (21.7 fF, 8.27 ohm) and its
# VSS diode at 0 V (33.0 fF, 5.71 ohm), by the kit's models (design/lna_esd.sp); the
# secondary pair at G's bias, 24 and 28 fF.
PIN_DIODES = ((21.7e-15, 8.27), (33.0e-15, 5.71))
MACRO = Inputs(
    pin_capacitance=80e-15 + sum(c_d for c_d, _ in PIN_DIODES),
    pin_diodes=PIN_DIODES,
    gate_protection_capacitance=52e-15,
)

TABLE_COLUMNS = {
    "current_density_a_per_m": "density",
    "vgs_v": "vgs",
    "gm_over_id_per_v": "gm_over_id",
    "cgs_f_per_m": "cgs",
    "cgd_f_per_m": "cgd",
    "ft_hz": "ft",
    "g1_s_per_m": "g1",
    "g3_a_per_v3_m": "g3",
    "gamma_over_alpha": "gamma_over_alpha",
}
DeviceRow = namedtuple("DeviceRow", list(TABLE_COLUMNS.values()))
Choice = namedtuple("Choice", "best by_q_in near")


class SizingError(RuntimeError):
    pass


# METHOD III EQUATIONS

def noise_coefficients(p):
    a = math.sqrt(p.alpha**2 * p.delta * (1 - p.c**2) / (5 * p.gamma))
    b = p.alpha * p.c * math.sqrt(p.delta / (5 * p.gamma))
    return a, b


def z_opt(omega, cgs, ct, ls, p):
    a, b = noise_coefficients(p)
    r = ct / cgs
    return (a + 1j * (r + b)) / (omega * cgs * (a**2 + (r + b) ** 2)) - 1j * omega * ls


# The notes' other form, 1 + 2.4 gamma/alpha w/wT, is the power-constrained
# estimate without Cext and not F_min.
def f_min(omega, omega_t, p):
    return 1 + 2 / math.sqrt(5) * omega / omega_t * math.sqrt(p.gamma * p.delta * (1 - p.c**2))


def noise_resistance(gm, p):
    return p.gamma / (p.alpha * gm)


def q_in_optimum_without_cext(p):
    return p.c * math.sqrt(5 * p.gamma / p.delta) * (1 + math.sqrt(1 + 3 / p.c**2 * (1 + p.delta / (5 * p.gamma))))


def re_z_opt_limit(q_in, rs, p, r_min=1.0):
    a, b = noise_coefficients(p)
    r = max(r_min, math.hypot(a, b))
    return 2 * a * q_in * rs * r / (a**2 + (r + b) ** 2)


def exact_noise_match(q_in, source_real, rs, p, r_min=1.0):
    return re_z_opt_limit(q_in, rs, p, r_min) >= source_real


# PARTS

def gate_resistance(width, fingers, sheet, length):
    return sheet * width / (12 * fingers**2 * length)


def gate_fingers(width, sheet, length, r_max):
    return math.ceil(math.sqrt(sheet * width / (12 * length * r_max)) - 1e-9)


def a_iip3(g1, g3):
    return math.sqrt(4 / 3 * abs(g1 / g3)) if g3 else math.inf


def iip3_dbm(amplitude, q_in, rs):
    return 10 * math.log10((amplitude / q_in) ** 2 / (8 * rs) / 1e-3)


def tank_noise(r_p, rs, gain):
    return 4 * r_p / (rs * gain**2)


def pin_admittance(omega, capacitance, diodes):
    """Y_pin = jwC_pin + sum((wC_d)^2 r_s): each diode's series r_s at Q = 1/(wC_d r_s) >> 1
    is a shunt conductance, and C_pin holds the diodes' capacitance with the pad's."""
    return 1j * omega * capacitance + sum((omega * c_d) ** 2 * r_s for c_d, r_s in diodes)


def pin_source(rs, y_pin):
    """The source as the input network sees it past the pin, Rs/(1 + Rs Y_pin): its real
    part sets the match, its reactance -w C_pin Rs^2 is taken up by Lg."""
    return 1 / (1 / rs + y_pin)


def inductors(omega, ct, cb, gm, rs, fixed_loss, lg_q, ls_q, x_source=0.0):
    """Ls and Lg for Re Zin = rs and Im Zin = -x_source: the conjugate of a source of
    rs + j x_source."""
    total = 1 / (omega**2 * ct) + 1 / (omega**2 * cb) - x_source / omega
    ls = (rs - fixed_loss - omega * total / lg_q) / (gm / ct + omega / ls_q - omega / lg_q)
    return ls, total - ls


def total_noise_factor(rs, losses, z_source, y_opt, f_minimum, r_n, z_gate, bias_resistance, tank_resistance, gain,
                       pin_loss=0.0):
    """F against a source of real part rs, the source as seen past the pin. The pin's loss
    G_pin Rs (Rs before the pin) is a first stage of F_1 = 1 + G_pin Rs and available gain
    1/F_1, so F = F_1 + (F_2 - 1) F_1."""
    scale = z_source.real / rs
    terms = {name: resistance / rs for name, resistance in losses.items()}
    terms["M1"] = (f_minimum - 1) * scale
    terms["mismatch"] = r_n / (1 / z_source).real * abs(1 / z_source - y_opt) ** 2 * scale
    terms["RG"] = abs(z_gate) ** 2 / (bias_resistance * rs)
    terms["tank"] = tank_noise(tank_resistance, rs, gain)
    if pin_loss:
        terms = {name: value * (1 + pin_loss) for name, value in terms.items()}
        terms["pin"] = pin_loss
    return 1 + sum(terms.values()), terms


def mirror_ratio(inputs):
    ratio = math.ceil(inputs.core_current / inputs.mirror_current_max - 1e-9)
    if ratio > inputs.mirror_ratio_max:
        raise SizingError(f"mirror ratio {ratio} exceeds {inputs.mirror_ratio_max}")
    return ratio


# DEVICE TABLE

def read_device_table(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no device table at {path} (make build/device_table.csv)")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or any(name not in rows[0] for name in TABLE_COLUMNS):
        raise SizingError(f"{path}: header lacks one of {', '.join(TABLE_COLUMNS)}")
    header = rows[0]
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SizingError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values.append([float(text) for text in row])
        except ValueError:
            raise SizingError(f"{path}:{number}: not a number in {row}") from None
    data = np.array(values, dtype=float).reshape(-1, len(header))
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: needs two or more rows of finite numbers")
    table = {short: data[:, header.index(name)] for name, short in TABLE_COLUMNS.items()}
    if np.any(np.diff(table["density"]) <= 0) or table["density"][0] <= 0:
        raise SizingError(f"{path}: current density must be positive and rising")
    if np.any(table["cgs"] <= 0) or np.any(table["cgd"] < 0) or np.any(table["g1"] <= 0):
        raise SizingError(f"{path}: Cgs and g1 must be positive, Cgd not negative")
    return table


def resample(table, points):
    densities = np.geomspace(table["density"][0], table["density"][-1], points)
    logs = np.log(densities)
    columns = {name: np.interp(logs, np.log(table["density"]), column) for name, column in table.items()}
    return [DeviceRow(**{name: float(columns[name][index]) for name in DeviceRow._fields}) for index in range(points)]


# SIZING

@dataclass
class DesignPoint:
    q_in: float
    row: DeviceRow
    width: float
    gm: float
    cgs: float
    cgd: float
    ct: float
    cext: float
    fingers_for_gate: int
    fingers: int
    mirror_ratio: int
    mirror_fingers: int
    gate_resistance: float
    ls: float
    lg: float
    losses: dict
    z_source: complex
    z_opt: complex
    r_min: float
    exact_match: bool
    f_min: float
    noise_factor: float
    terms: dict
    a_iip3: float
    iip3_dbm: float
    tank_resistance: float
    load_inductance: float
    gain: float

    @property
    def noise_figure_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def ratio(self):
        return self.ct / self.cgs


def design_point(q_in, row, noise, inputs):
    omega = 2 * math.pi * inputs.frequency
    rs = inputs.source_resistance
    width = inputs.core_current / row.density
    gm = row.g1 * width
    cgs = row.cgs * width
    cgd = row.cgd * width
    ct = 1 / (2 * rs * omega * q_in)

    # Cgd times the Miller factor is lumped into Ct. Like Cext it is lossless at
    # the gate, so it leaves F_min alone and moves Y_opt as Cext does; so does the
    # secondary ESD pair at G.
    cext = ct - cgs - inputs.miller_factor * cgd - inputs.gate_protection_capacitance
    if cext < 0:
        return None

    ratio = mirror_ratio(inputs)
    fingers_for_gate = gate_fingers(
        width, inputs.gate_sheet_resistance, inputs.gate_length, inputs.gate_resistance_max
    )
    mirror_fingers = max(
        inputs.mirror_fingers_min, math.ceil(fingers_for_gate / ratio), round(width / (ratio * inputs.finger_width))
    )
    fingers = ratio * mirror_fingers
    r_g = gate_resistance(width, fingers, inputs.gate_sheet_resistance, inputs.gate_length)

    # The pin: the input network sees the source through Y_pin, Rs/(1 + Rs Y_pin), and
    # matches its conjugate.
    y_pin = pin_admittance(omega, inputs.pin_capacitance, inputs.pin_diodes)
    z_pin = pin_source(rs, y_pin)
    r_cb = inputs.mim_resistance + inputs.wire_resistance
    ls, lg = inductors(
        omega, ct, inputs.block_capacitance, gm, z_pin.real, r_cb + r_g, inputs.gate_inductor_q,
        inputs.source_inductor_q, z_pin.imag,
    )
    if ls <= 0 or lg <= 0:
        return None
    losses = {
        "CB": r_cb,
        "Lg": omega * lg / inputs.gate_inductor_q,
        "Ls": omega * ls / inputs.source_inductor_q,
        "R_g": r_g,
    }

    x_source = z_pin.imag + omega * lg - 1 / (omega * inputs.block_capacitance)
    z_source = z_pin.real + sum(losses.values()) + 1j * x_source
    z_gate = z_pin.real + losses["CB"] + losses["Lg"] + 1j * x_source
    optimum = z_opt(omega, cgs, ct, ls, noise)
    minimum = f_min(omega, gm / cgs, noise)
    r_min = 1 + inputs.miller_factor * cgd / cgs

    load_inductance = 1 / (omega**2 * inputs.tank_capacitance)
    gain_target = 10 ** (inputs.gain_target_db / 20)
    r_p = min(gain_target / (2 * q_in * gm), inputs.load_inductor_q * omega * load_inductance)
    gain = 2 * q_in * gm * r_p

    factor, terms = total_noise_factor(
        z_pin.real, losses, z_source, 1 / optimum, minimum, noise_resistance(gm, noise), z_gate,
        inputs.bias_resistance, r_p, gain, pin_loss=y_pin.real * rs,
    )
    amplitude = a_iip3(row.g1, row.g3)
    return DesignPoint(
        q_in=q_in, row=row, width=width, gm=gm, cgs=cgs, cgd=cgd, ct=ct, cext=cext,
        fingers_for_gate=fingers_for_gate, fingers=fingers, mirror_ratio=ratio, mirror_fingers=mirror_fingers,
        gate_resistance=r_g, ls=ls, lg=lg, losses=losses, z_source=z_source, z_opt=optimum, r_min=r_min,
        exact_match=exact_noise_match(q_in, z_source.real, rs, noise, r_min),
        f_min=minimum, noise_factor=factor, terms=terms, a_iip3=amplitude,
        iip3_dbm=iip3_dbm(amplitude, q_in, rs), tank_resistance=r_p, load_inductance=load_inductance, gain=gain,
    )


def choose(table, noise, inputs=Inputs()):
    rows = resample(table, inputs.density_points)
    best_by_q = []
    summaries = []
    for q_in in inputs.q_in_values:
        points = [design_point(q_in, row, noise, inputs) for row in rows]
        allowed = [point for point in points if point and point.iip3_dbm >= inputs.iip3_target_dbm]
        if allowed:
            best_by_q.append(min(allowed, key=lambda point: point.noise_factor))
            summaries += [(point.noise_figure_db, point.q_in, point.row.density, point.cext) for point in allowed]
    if not best_by_q:
        raise SizingError(f"no Q_in and current density give IIP3 >= {inputs.iip3_target_dbm} dBm with Cext >= 0")
    best = min(best_by_q, key=lambda point: point.noise_factor)

    # spread of the designs within the tolerance of the least NF
    near = np.array([entry for entry in summaries if entry[0] <= best.noise_figure_db + inputs.flat_tolerance_db])
    names = ["nf_db", "q_in", "density", "cext"]
    spans = {name: (near[:, index].min(), near[:, index].max()) for index, name in enumerate(names)}
    return Choice(best, best_by_q, spans)


# REPORT

def current_mismatch(point, inputs):
    finger_width = point.width / point.fingers
    area_mirror = point.mirror_fingers * finger_width * inputs.gate_length
    area_input = point.width * inputs.gate_length
    return point.row.gm_over_id * inputs.vth_mismatch * math.sqrt(1 / area_mirror + 1 / area_input)


def report(choice, noise, inputs):
    point, sweep, near = choice
    omega = 2 * math.pi * inputs.frequency
    rs = inputs.source_resistance
    row = point.row
    finger_width = point.width / point.fingers
    r_loss = sum(point.losses.values())
    r_ld = inputs.load_inductor_q * omega * point.load_inductance
    de_q = 1 / (1 / point.tank_resistance - 1 / r_ld) if point.tank_resistance < r_ld else math.inf
    lines = [
        f"noise parameters: gamma {noise.gamma:.3g}, alpha {noise.alpha:.3g}, delta {noise.delta:.3g}, |c| {noise.c:.3g}"
        f" (table gamma/alpha at the chosen J: {row.gamma_over_alpha:.2f})",
        "",
        "  Q_in  J uA/um  r=Ct/Cgs  NF dB  M1   mism  Lg    tank  IIP3 dBm  exact match",
    ]
    for entry in sweep:
        if abs(entry.q_in * 4 - round(entry.q_in * 4)) < 1e-6:
            lines.append(
                f"  {entry.q_in:4.2f}  {entry.row.density:7.1f}  {entry.ratio:8.2f}  {entry.noise_figure_db:5.2f}"
                f"  {entry.terms['M1']:.2f} {entry.terms['mismatch']:.2f}  {entry.terms['Lg']:.2f}"
                f"  {entry.terms['tank']:.2f}  {entry.iip3_dbm:8.1f}  {'yes' if entry.exact_match else 'no'}"
            )
    lines += [
        "",
        f"Q_in = {point.q_in:.2f} (least total F with IIP3 >= {inputs.iip3_target_dbm:g} dBm,"
        f" I_D = {inputs.core_current * 1e3:.2f} mA at {inputs.supply:g} V)",
        f"P = VDD (I_D + I_M3) = {inputs.supply * inputs.core_current * (1 + 1 / point.mirror_ratio) * 1e3:.2f} mW",
        f"J = I_D/W1 = {row.density:.1f} uA/um, Vgs = {row.vgs:.3f} V, gm/Id = {row.gm_over_id:.2f} /V (device table)",
        f"Ct = 1/(2 Rs w0 Q_in) = {point.ct * 1e15:.0f} fF",
        f"W1 = I_D/J = {point.width * 1e6:.1f} um",
        f"Cgs = C'gs W1 = {point.cgs * 1e15:.1f} fF, Cgd = C'gd W1 = {point.cgd * 1e15:.1f} fF, r = Ct/Cgs = {point.ratio:.2f}",
        f"Cext = Ct - Cgs - {inputs.miller_factor:g} Cgd - C_esd,G = {point.cext * 1e15:.0f} fF",
        f"gm = g1 W1 = {point.gm * 1e3:.1f} mS, wT = gm/Cgs = 2 pi {point.gm / point.cgs / 2 / math.pi / 1e9:.1f} GHz"
        f" (fT with Cgd {row.ft / 1e9:.1f} GHz)",
        f"n = N m3 = {point.fingers} fingers of {finger_width * 1e6:.2f} um (near {inputs.finger_width * 1e6:g} um),"
        f" R_g = R_sh W/(12 n^2 L) = {point.gate_resistance:.2f} ohm (<= {inputs.gate_resistance_max:g} ohm needs n >= {point.fingers_for_gate},"
        f" R_sh = {inputs.gate_sheet_resistance:g} ohm/sq)",
        f"N = I_D/I_M3 = {point.mirror_ratio}, M3 = {point.mirror_fingers} fingers of {finger_width * 1e6:.2f} um"
        f" = {point.mirror_fingers * finger_width * 1e6:.2f} um, I_M3 = {inputs.core_current / point.mirror_ratio * 1e6:.0f} uA,"
        f" sigma(I_D)/I_D = {current_mismatch(point, inputs) * 100:.1f} %",
        f"pin ahead of CB: C_pin = {inputs.pin_capacitance * 1e15:.0f} fF,"
        f" G_pin = sum (w C_d)^2 r_s = {pin_admittance(omega, 0, inputs.pin_diodes).real * 1e6:.2f} uS,"
        f" Rs/(1 + Rs Y_pin) = {pin_source(rs, pin_admittance(omega, inputs.pin_capacitance, inputs.pin_diodes)).real:.2f}"
        f"{pin_source(rs, pin_admittance(omega, inputs.pin_capacitance, inputs.pin_diodes)).imag:+.2f}j ohm;"
        f" ESD pair at G in Ct: {inputs.gate_protection_capacitance * 1e15:.0f} fF",
        f"CB = {inputs.block_capacitance * 1e12:g} pF MIM, R_CB = {point.losses['CB'] * 1e3:.0f} mohm,"
        f" Lg share 1/(w0^2 CB) = {1 / (omega**2 * inputs.block_capacitance) * 1e9:.2f} nH",
        f"Ls = (Rs - R_loss) Ct/gm = {point.ls * 1e9:.3f} nH (Rs past the pin), R_loss = R_CB + R_g + R_Lg + R_Ls = {r_loss:.2f} ohm",
        f"Lg = 1/(w0^2 Ct) - Ls + 1/(w0^2 CB) - X_pin/w0 = {point.lg * 1e9:.2f} nH, R_Lg = w0 Lg/Q = {point.losses['Lg']:.2f} ohm",
        f"RG = {inputs.bias_resistance / 1e3:g} kohm rhigh",
        f"R_p = Av/(2 Q_in gm) = {point.tank_resistance:.0f} ohm for Av = {20 * math.log10(point.gain):.1f} dB;"
        f" Ld = 1/(w0^2 C_tank) = {point.load_inductance * 1e9:.2f} nH with C_tank = {inputs.tank_capacitance * 1e15:.0f} fF,"
        f" Rdq = {de_q:.0f} ohm",
        f"A_IIP3 = sqrt(4/3 |g1/g3|) = {point.a_iip3 * 1e3:.0f} mV, IIP3 = (A_IIP3/Q_in)^2/(8 Rs) = {point.iip3_dbm:.1f} dBm",
        f"Z_opt = {point.z_opt.real:.1f}{point.z_opt.imag:+.1f}j ohm, Z_S = {point.z_source.real:.1f}{point.z_source.imag:+.1f}j ohm",
        f"F_min = 1 + (2/sqrt5)(w/wT) sqrt(gamma delta (1-|c|^2)) = {point.f_min:.3f}",
        "F - 1 = " + " + ".join(f"{value:.3f} {name}" for name, value in point.terms.items()),
        f"NF = 10 log10 F = {point.noise_figure_db:.2f} dB",
    ]
    if point.q_in in (inputs.q_in_values[0], inputs.q_in_values[-1]):
        lines.append(f"Q_in = {point.q_in:.2f} is at the end of the range searched")
    limit = re_z_opt_limit(point.q_in, rs, noise, point.r_min)
    if not point.exact_match:
        lines.append(
            f"no exact noise match at Q_in = {point.q_in:.2f}: Re Z_opt <= {limit:.1f} ohm for r >= {point.r_min:.2f},"
            f" the source is {point.z_source.real:.1f} ohm"
        )
    lines.append(
        f"within {inputs.flat_tolerance_db:g} dB of this NF: Q_in {near['q_in'][0]:.2f}-{near['q_in'][1]:.2f},"
        f" J {near['density'][0]:.1f}-{near['density'][1]:.1f} uA/um, Cext {near['cext'][0] * 1e15:.0f}-{near['cext'][1] * 1e15:.0f} fF"
    )
    lines.append(f"reference: Q_in,opt without Cext = {q_in_optimum_without_cext(noise):.2f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="size the LNA input stage from a device table")
    parser.add_argument("table", type=Path)
    arguments = parser.parse_args()
    try:
        table = read_device_table(arguments.table)
        choice = choose(table, DESIGN_NOISE, MACRO)
    except SizingError as error:
        sys.exit(f"lna_size: {error}")
    print(report(choice, DESIGN_NOISE, MACRO))


if __name__ == "__main__":
    main()
