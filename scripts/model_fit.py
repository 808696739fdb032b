import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

import rfmeas
from rfmeas import MeasurementError

PORTS = ("g", "s", "d")
G, S, D = range(3)
RESIDUAL_WARNING = 0.1  # relative residual of the one-gm structure that is reported
VALUE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(MeasurementError):
    pass


# SIMULATION OUTPUT

def read_values(path, names):
    """Values a deck echoed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: file not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise FitError(f"{path}: '{name}' printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FitError(f"{path}: '{name}' reads '{text}', not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path}: '{name}' is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    return found


def complex_at(path, columns, frequency):
    """Complex values of the named columns of an AC wrdata file at one frequency."""
    table = rfmeas.read_wrdata(path)
    if table.scale_name != "frequency":
        raise FitError(f"{table.path}: scale is '{table.scale_name}', expected frequency")
    values = {}
    for name in columns:
        column = table.column(name)
        if column.dtype.kind != "c":
            raise FitError(f"{table.path}: column '{name}' is real, expected an AC phasor")
        values[name] = complex(rfmeas.value_at(table.scale, column, frequency, f"{table.path}"))
    return values


# CORE

def admittance_matrix(voltages, currents):
    """Y from three drives: column k of each matrix is the port vector of drive k."""
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.shape != (3, 3) or currents.shape != (3, 3):
        raise FitError("three drives of three ports are needed")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise FitError("port voltages or currents hold NaN or inf")
    if np.linalg.cond(voltages) > 1e6:
        raise FitError("the three drives do not span the ports (singular voltage matrix)")
    return currents @ np.linalg.inv(voltages)


def core_parameters(admittance, omega):
    """Branches of the core between G, S, D and ground from its Y matrix (G, S, D).

    The non-reciprocal part is carried by the transconductance gm (G-S to D), the
    body transconductance gmb (S to D, i_D falls by gmb vsb) and the source charge's
    own response to the gate (y_sg, S to ground, driven by G); each is a conductance
    and a transcapacitance. y_sg is also returned relative to gm, the share of Y_SG
    that a model with gm alone would miss.
    """
    y = np.asarray(admittance, dtype=complex)
    if y.shape != (3, 3) or not np.all(np.isfinite(y)):
        raise FitError("the core's Y matrix is not a finite 3 x 3 matrix")
    if not omega > 0:
        raise FitError("frequency must be positive")
    y_gd = -y[G, D]
    y_gs = -y[G, S]
    y_g0 = y[G].sum()
    y_ds = -y[S, D]
    gm = y[D, G] - y[G, D]
    gmb = -y[D, S] - gm - y_ds
    y_d0 = y[D, D] - y_ds - y_gd
    y_s0 = y[S, S] - (y_gs + y_ds + gm + gmb)
    if not gm.real > 0:
        raise FitError(f"transconductance {gm.real:g} S is not positive: the core is not biased")
    y_sg = y[S, G] + y_gs + gm
    residual = abs(y_sg) / abs(gm)
    parameters = {
        "gm": gm.real, "c_m": gm.imag / omega,
        "gmb": gmb.real, "c_mb": gmb.imag / omega,
        "g_gs": y_gs.real, "c_t": y_gs.imag / omega,
        "g_gd": y_gd.real, "c_gd": y_gd.imag / omega,
        "g_g": y_g0.real, "c_g": y_g0.imag / omega,
        "g_s": y_s0.real, "c_s": y_s0.imag / omega,
        "g_sg": y_sg.real, "c_sg": y_sg.imag / omega,
        "g_ds": y_ds.real, "c_ds": y_ds.imag / omega,
        "g_out": y_d0.real, "c_out": y_d0.imag / omega,
    }
    return parameters, residual


# LOW GAIN

# The branches of the core that are fitted again with GAIN low; each has a '_lo' twin
LOW_GAIN_BRANCHES = ("c_m", "gmb", "c_mb", "g_gs", "c_t", "g_gd", "c_gd", "g_g", "c_g",
                     "g_s", "c_s", "g_sg", "c_sg", "g_ds", "c_ds", "g_out", "c_out")


def steered_core_parameters(admittance, high, omega):
    """The core's branches in low gain from its Y matrix (G, S, D) with GAIN low.

    M1 is biased as in high gain, so its transconductances gm + jw c_m and
    gmb + jw c_mb (from the high-gain fit, 'high') still act at S. Only a share of that
    current reaches D; the rest is steered to VDD, which is ground for the ports. The
    share a_sig = Re(gm_D) / gm, where gm_D = Y_DG - Y_GD is the G-S to D
    transconductance of this run, and the D side's phase and body terms are c_m_lo and
    gmb_lo + jw c_mb_lo. The passive branches are found as in core_parameters. Returns
    the '_lo' parameters and a_sig.
    """
    y = np.asarray(admittance, dtype=complex)
    if y.shape != (3, 3) or not np.all(np.isfinite(y)):
        raise FitError("the core's Y matrix is not a finite 3 x 3 matrix")
    if not omega > 0:
        raise FitError("frequency must be positive")
    for name in ("gm", "c_m", "gmb", "c_mb"):
        if not math.isfinite(high.get(name, math.nan)):
            raise FitError(f"the high-gain fit has no finite {name}")
    if not high["gm"] > 0:
        raise FitError("the high-gain transconductance is not positive")
    gm = high["gm"] + 1j * omega * high["c_m"]
    gmb = high["gmb"] + 1j * omega * high["c_mb"]
    y_gd = -y[G, D]
    y_gs = -y[G, S]
    y_g0 = y[G].sum()
    y_ds = -y[S, D]
    gm_d = y[D, G] - y[G, D]
    gmb_d = -y[D, S] - gm_d - y_ds
    y_d0 = y[D, D] - y_ds - y_gd
    y_sg = y[S, G] + y_gs + gm
    y_s0 = y[S, S] - (y_gs + y_ds + gm + gmb)
    share = gm_d.real / high["gm"]
    if not 0 < share <= 1:
        raise FitError(f"the share of gm that reaches D in low gain is {share:.3g}, "
                       "outside (0, 1]")
    low = {
        "c_m": gm_d.imag / omega, "gmb": gmb_d.real, "c_mb": gmb_d.imag / omega,
        "g_gs": y_gs.real, "c_t": y_gs.imag / omega,
        "g_gd": y_gd.real, "c_gd": y_gd.imag / omega,
        "g_g": y_g0.real, "c_g": y_g0.imag / omega,
        "g_s": y_s0.real, "c_s": y_s0.imag / omega,
        "g_sg": y_sg.real, "c_sg": y_sg.imag / omega,
        "g_ds": y_ds.real, "c_ds": y_ds.imag / omega,
        "g_out": y_d0.real, "c_out": y_d0.imag / omega,
    }
    return {f"{name}_lo": value for name, value in low.items()}, share


def dc_share(drain, source):
    """The share of the DC current out of S that reaches D (both in A, positive)."""
    if not (math.isfinite(drain) and math.isfinite(source)):
        raise FitError("the DC currents are not finite")
    if not (drain > 0 and source > 0):
        raise FitError(f"the DC currents into D ({drain:g} A) and out of S ({source:g} A) "
                       "must be positive")
    share = drain / source
    if share > 1 + 1e-3:
        raise FitError(f"D takes {share:.4g} of the current out of S: more than all of it")
    return min(share, 1.0)


def blended(parameters, control):
    """The core's branches at a gain control k_g from 1 (high gain) to 0 (low gain), as
    model/lna.va blends them; the D side's gm is a_g gm with a_g = k_g + (1 - k_g) a_sig."""
    if not 0 <= control <= 1:
        raise FitError(f"gain control {control:g} outside [0, 1]")
    p = dict(parameters)
    if control == 1:
        p["a_g"] = 1.0
        return p
    for name in LOW_GAIN_BRANCHES:
        p[name] = control * parameters[name] + (1 - control) * parameters[f"{name}_lo"]
    p["a_g"] = control + (1 - control) * parameters["a_sig"]
    return p


def short_circuit_noise(admittance, termination, voltage_noise):
    """Noise current densities (A^2/Hz) at the ports from the noise voltages (V/rtHz)
    that .noise reads with each port ended in a small noiseless termination (ohm)."""
    y = np.asarray(admittance, dtype=complex)
    voltage_noise = np.asarray(voltage_noise, dtype=float)
    if not termination > 0:
        raise FitError("termination must be positive")
    if voltage_noise.shape != (3,) or not np.all(np.isfinite(voltage_noise)):
        raise FitError("three finite noise voltages are needed")
    if np.any(voltage_noise < 0):
        raise FitError("negative noise voltage")
    impedance = np.linalg.inv(y + np.eye(3) / termination)
    return (voltage_noise / np.abs(np.diag(impedance))) ** 2


def sweep_arrays(voltage, current, what):
    """A DC sweep's voltage and current as two finite arrays of one length."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise FitError(f"{what} voltage and current differ in shape")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise FitError(f"{what} holds NaN or inf")
    return voltage, current


def cubic_coefficients(voltage, current, centre, span):
    """g1, g2, g3 of I(v) = I0 + g1 x + g2 x^2 + g3 x^3, x = v - centre, over +-span."""
    voltage, current = sweep_arrays(voltage, current, "sweep")
    inside = np.abs(voltage - centre) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 9:
        raise FitError(f"{np.count_nonzero(inside)} sweep points within +-{span:g} V, need 9")
    x = voltage[inside] - centre
    if x.min() > -0.9 * span or x.max() < 0.9 * span:
        raise FitError("the sweep does not cover the fit span on both sides")
    g3, g2, g1, _ = np.polyfit(x, current[inside], 3)
    if not g1 > 0:
        raise FitError(f"slope {g1:g} A/V of the swept current is not positive")
    return g1, g2, g3


# KNEE

KNEE_TOLERANCE = 0.05  # rms misfit of the current's ratio that still passes


def knee_shape(vds, v_knee, n_knee):
    """f(x) = x / (1 + |x|^n)^(1/n), x = vds / v_knee."""
    x = np.asarray(vds, dtype=float) / v_knee
    return x / (1 + np.abs(x) ** n_knee) ** (1 / n_knee)


def knee_factor(vds, v_knee, n_knee, v_ds0):
    """The model's scale of the drain current: f relative to the bias point, less its
    slope there, as written in model/lna.va."""
    x0 = v_ds0 / v_knee
    f0 = x0 / (1 + x0 ** n_knee) ** (1 / n_knee)
    slope = (1 + x0 ** n_knee) ** (-1 / n_knee - 1)
    x = np.asarray(vds, dtype=float) / v_knee
    return (knee_shape(vds, v_knee, n_knee) - slope * (x - x0)) / f0


def knee_parameters(vds, current, v_ds0, above=0.3):
    """v_knee and n_knee from the drain current against V(D, S) at the gate's bias.

    The ratio I / I(v_ds0) is fitted from 0 to v_ds0 + above with the knee factor and
    a straight line through the bias point, which the model's g_ds carries. Returns
    v_knee, n_knee and the rms misfit of the ratio.
    """
    vds, current = sweep_arrays(vds, current, "knee sweep")
    if not v_ds0 > 0:
        raise FitError(f"bias V(D, S) = {v_ds0:g} V is not positive")
    if np.any(np.diff(vds) <= 0):
        raise FitError("knee sweep voltage does not rise")
    inside = (vds > 0) & (vds <= v_ds0 + above)
    if np.count_nonzero(inside) < 20:
        raise FitError(f"{np.count_nonzero(inside)} knee sweep points, need 20")
    if vds[inside].min() > 0.1 * v_ds0 or vds[inside].max() < v_ds0 + 0.5 * above:
        raise FitError("the knee sweep does not reach from the knee to above the bias")
    i0 = float(np.interp(v_ds0, vds, current))
    if not i0 > 0:
        raise FitError(f"drain current {i0:g} A at the bias is not positive")
    x, ratio = vds[inside], current[inside] / i0

    def misfit(p):
        return knee_factor(x, p[0], p[1], v_ds0) + p[2] * (x - v_ds0) - ratio

    fit = least_squares(misfit, [0.2 * v_ds0, 1.5, 0.0],
                        bounds=([1e-3 * v_ds0, 1.0, -1.0], [2 * v_ds0, 10.0, 1.0]))
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or not rms <= KNEE_TOLERANCE:
        raise FitError(f"the knee does not fit the drain current (rms {rms:.3g} of I at the bias)")
    return float(fit.x[0]), float(fit.x[1]), rms


# LARGE SIGNAL: M1 AND THE CASCODE

LAW_TOLERANCE = 0.05   # rms misfit, relative to the current plus LAW_FLOOR, that still passes
LAW_FLOOR = 0.3e-3     # A: below this the misfit counts as absolute
NEAR_WEIGHT = 5.0      # weight of the M1 sweep's points about the bias
LOCAL_WINDOW = 0.1     # V: w_nl, the reach of the local square and cube about the bias


def m1_current(vg, vd, p):
    """M1's channel current as model/lna.va writes it: i_s1 L^2 / (1 + th1 L) f(vd / v_k),
    L = ln(1 + exp((vg + sig1 vd - v_t1) / v_n1)), v_k = v_k0 + v_k1 v_n1 L,
    f(x) = x / (1 + |x|^m_k)^(1/m_k)."""
    vg = np.asarray(vg, dtype=float)
    vd = np.asarray(vd, dtype=float)
    level = np.logaddexp(0, (vg + p["sig1"] * vd - p["v_t1"]) / p["v_n1"])
    v_k = p["v_k0"] + p["v_k1"] * p["v_n1"] * level
    x = vd / v_k
    return (p["i_s1"] * level ** 2 / (1 + p["th1"] * level)
            * x / (1 + np.abs(x) ** p["m_k"]) ** (1 / p["m_k"]))


def cascode_current(vs, p):
    """The cascode's current against its source (DM) voltage: i_s2 L^2 / (1 + th2 L),
    L = ln(1 + exp((v_p2 - vs) / v_n2))."""
    level = np.logaddexp(0, (p["v_p2"] - np.asarray(vs, dtype=float)) / p["v_n2"])
    return p["i_s2"] * level ** 2 / (1 + p["th2"] * level)


M1_LAW = ("i_s1", "v_t1", "v_n1", "th1", "sig1", "v_k0", "v_k1", "m_k")
CASCODE_LAW = ("i_s2", "v_p2", "v_n2", "th2")


def _law_fit(names, law, start, lower, upper, current, what, weight=1.0):
    scale = np.abs(current) + LAW_FLOOR

    def misfit(values):
        return weight * (law(dict(zip(names, values))) - current) / scale

    fit = least_squares(misfit, start, bounds=(lower, upper))
    rms = float(np.sqrt(np.mean(((law(dict(zip(names, fit.x))) - current) / scale) ** 2)))
    if not fit.success or not rms <= LAW_TOLERANCE:
        raise FitError(f"{what}: the law does not fit the swept current (rms {rms:.3g})")
    return {name: float(value) for name, value in zip(names, fit.x)}, rms


def m1_law_parameters(vg, vd, current, vg_bias, vd_bias):
    """M1's law from a DC sweep of the device over gate and drain voltage (equal-length
    flat arrays), fitted where the gate is 0.4 V under its bias and above; the points
    within 0.1 V of the gate's bias and 0.2 V of the drain's weigh NEAR_WEIGHT times."""
    vg, current = sweep_arrays(vg, current, "M1 sweep")
    vd, _ = sweep_arrays(vd, current, "M1 sweep")
    inside = vg >= vg_bias - 0.4
    if np.count_nonzero(inside) < 50:
        raise FitError(f"{np.count_nonzero(inside)} M1 sweep points, need 50")
    if vd[inside].min() > 0.05 or vd[inside].max() < 0.6 or vg.max() < vg_bias + 0.3:
        raise FitError("the M1 sweep does not reach from the knee to above the bias")
    if not current[inside].max() > 0:
        raise FitError("M1 carries no current")
    near = (np.abs(vg[inside] - vg_bias) <= 0.1) & (np.abs(vd[inside] - vd_bias) <= 0.2)
    return _law_fit(M1_LAW, lambda p: m1_current(vg[inside], vd[inside], p),
                    [1e-3, vg_bias - 0.1, 0.07, 0.1, 0.05, 0.05, 0.3, 2.0],
                    [1e-6, 0.0, 0.01, 0.0, 0.0, 1e-3, 0.0, 1.0],
                    [1.0, 1.5, 0.3, 10.0, 0.5, 1.0, 5.0, 10.0], current[inside], "M1",
                    np.where(near, NEAR_WEIGHT, 1.0))


def cascode_law_parameters(vs, current, vs_bias):
    """The cascode's law from a DC sweep of its source voltage with gates and drains at
    their bias, fitted from 0 V to 0.2 V above the source's bias."""
    vs, current = sweep_arrays(vs, current, "cascode sweep")
    inside = vs <= vs_bias + 0.2
    if np.count_nonzero(inside) < 20:
        raise FitError(f"{np.count_nonzero(inside)} cascode sweep points, need 20")
    if vs[inside].min() > 0.05 or vs[inside].max() < vs_bias + 0.1:
        raise FitError("the cascode sweep does not span its source's swing")
    if not np.all(np.diff(current[np.argsort(vs)]) <= 1e-9):
        raise FitError("the cascode's current does not fall as its source rises")
    return _law_fit(CASCODE_LAW, lambda p: cascode_current(vs[inside], p),
                    [1e-3, vs_bias + 0.1, 0.07, 0.1], [1e-6, -1.0, 0.01, 0.0],
                    [1.0, 2.0, 0.5, 10.0], current[inside], "cascode")


def core_current(vgs, p, d_g2=0.0, d_g3=0.0):
    """The core's DC drain current from the laws as model/lna.va writes them: M1 at
    V(G, S) = v_gs0 + vgs (an array) under the cascode, DM solved for at each point,
    with the local square and cube d_g2, d_g3 on top of M1's law."""
    vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
    i1_0 = float(m1_current(p["v_gs0"], p["v_ds10"], p))
    i2_0 = float(cascode_current(p["v_dm0"], p))
    currents = []
    for v in vgs:
        local = (d_g2 + d_g3 * v) * v * v * math.exp(-v * v / LOCAL_WINDOW ** 2)

        def balance(dm):
            return (float(m1_current(p["v_gs0"] + v, p["v_ds10"] + dm, p)) - i1_0 + local
                    - float(cascode_current(p["v_dm0"] + dm, p)) + i2_0)

        low, high = -p["v_ds10"], 1.0
        if not balance(low) < 0 < balance(high):
            raise FitError(f"DM has no DC solution at {v:+.3f} V of the gate")
        dm = brentq(balance, low, high, xtol=1e-12)
        currents.append(float(cascode_current(p["v_dm0"] + dm, p)) - i2_0 + i1_0)
    return np.array(currents)


def local_terms(vgs, current, p, span, rounds=8, tolerance=1e-3):
    """d_g2 and d_g3: what M1's law needs on top, within LOCAL_WINDOW of the bias, so
    that the core's square and cube about the bias (cubic_coefficients over +-span of
    a DC sweep of the core's gate, vgs about the bias) come out as the sweep's."""
    _, g2, g3 = cubic_coefficients(vgs, current, 0.0, span)
    d_g2 = d_g3 = 0.0
    for _ in range(rounds):
        _, m2, m3 = cubic_coefficients(vgs, core_current(vgs, p, d_g2, d_g3), 0.0, span)
        d_g2 += g2 - m2
        d_g3 += g3 - m3
        if abs(g2 - m2) <= tolerance * abs(g2) and abs(g3 - m3) <= tolerance * abs(g3):
            return d_g2, d_g3
    raise FitError(f"the local square and cube do not settle in {rounds} rounds")


# PASSIVES

def series_element(impedance, omega):
    """R and L (positive reactance) or R and C (negative) of a series element."""
    if not omega > 0:
        raise FitError("frequency must be positive")
    if not math.isfinite(abs(impedance)) or impedance.real <= 0:
        raise FitError(f"impedance {impedance:g} has no positive series resistance")
    if impedance.imag > 0:
        return impedance.real, impedance.imag / omega
    if impedance.imag < 0:
        return impedance.real, -1 / (omega * impedance.imag)
    raise FitError(f"impedance {impedance:g} has no reactance")


def shunt_capacitance(admittance, omega):
    if not admittance.imag > 0:
        raise FitError(f"admittance {admittance:g} is not capacitive")
    return admittance.imag / omega


# DETECTOR

def period_means(time, values, frequency, start, stop):
    """Mean over each whole period of the tone from start to stop, with the period's centre."""
    period = 1 / frequency
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise FitError("window shorter than one period")
    centres, means = [], []
    for index in range(count):
        left = start + index * period
        means.append(rfmeas.window_mean(time, values, left, left + period, "detector period"))
        centres.append(left + period / 2)
    return np.array(centres), np.array(means)


def detector_parameters(time, vdet, amplitude, frequency, tone_start, off_window, on_window):
    """V_off, k_det = dV / A^2 and the output time constant from one tone step.

    The time constant is where the period-averaged step first reaches 1 - 1/e of dV.
    """
    if not amplitude > 0:
        raise FitError("tone amplitude must be positive")
    v_off = rfmeas.window_mean(time, vdet, *off_window, what="detector tone-off window")
    v_on = rfmeas.window_mean(time, vdet, *on_window, what="detector tone-on window")
    step = v_on - v_off
    if not step > 0:
        raise FitError(f"detector step {step:g} V is not positive")
    centres, means = period_means(time, vdet, frequency, tone_start, on_window[0])
    risen = np.flatnonzero(means - v_off >= (1 - math.exp(-1)) * step)
    if len(risen) == 0:
        raise FitError("the detector step does not reach 63 % before the tone-on window")
    tau = centres[risen[0]] - tone_start
    return {"v_off": v_off, "k_det": step / amplitude ** 2, "tau_det": tau}


# WAKE-UP

WAKE_OFF = 0.02        # most of the final current the core may carry before EN rises
WAKE_SETTLED = 0.005   # largest deviation from the final current within its window


def wake_parameters(time, current, edge, final_window):
    """The core current's wake-up on EN's rising edge at time edge.

    The final current is the mean over final_window, where it must be flat. The time
    constant is where the current first reaches 1 - 1/e of it after the edge, as the
    detector's; the 2 % settling time (the last time the current is 2 % or more away
    from its final value, as the powerdown bench reads it) comes with it. Returns
    tau, the final current and the 2 % settling time, both times from the edge.
    """
    time, current = sweep_arrays(time, current, "wake-up")
    rfmeas.check_time(time)
    if not (time[0] <= 0.5 * edge and edge < final_window[0] < final_window[1] <= time[-1]):
        raise FitError("the wake-up run does not cover the off state, the edge and the "
                       "final window in that order")
    final = rfmeas.window_mean(time, current, *final_window, what="wake-up final window")
    if not final > 0:
        raise FitError(f"the core current after EN rises is {final:g} A: the core never starts")
    inside = (time >= final_window[0]) & (time <= final_window[1])
    drift = float(np.max(np.abs(current[inside] / final - 1)))
    if drift > WAKE_SETTLED:
        raise FitError(f"the core current moves {100 * drift:.2f} % within its final window: "
                       "it has not settled")
    off = float(np.max(np.abs(current[time < edge])))
    if off > WAKE_OFF * final:
        raise FitError(f"the core carries {100 * off / final:.1f} % of its current before EN "
                       "rises: it was not off")
    after = time > edge
    risen = np.flatnonzero(after & (current >= (1 - math.exp(-1)) * final))
    if len(risen) == 0:
        raise FitError("the core current never reaches 63 % of its final value")
    k = risen[0]
    level = (1 - math.exp(-1)) * final
    crossing = time[k - 1] + (level - current[k - 1]) * (time[k] - time[k - 1]) / (
        current[k] - current[k - 1])
    tau = max(crossing, edge) - edge
    if not tau > 0:
        raise FitError("the wake-up time constant is not positive")
    error = np.abs(current / final - 1)
    j = np.flatnonzero(error >= 0.02)[-1]
    settle = time[j] + (error[j] - 0.02) * (time[j + 1] - time[j]) / (error[j] - error[j + 1])
    settle -= edge
    return tau, final, settle


GM_EXPONENT_MAX = 1.05   # weak inversion gives 1; a little above is the sweep's rounding


def gm_exponent(voltage, current, centre, half_width):
    """n of gm ~ I_D^n at the bias: the slope of ln gm against ln I_D over +-half_width
    about centre, gm by central differences of the DC sweep. A square law gives 1/2,
    weak inversion 1."""
    voltage, current = sweep_arrays(voltage, current, "sweep")
    if np.any(np.diff(voltage) <= 0):
        raise FitError("sweep voltage does not rise")
    gm = np.gradient(current, voltage)
    inside = np.abs(voltage - centre) <= half_width * (1 + 1e-9)
    inside[[0, -1]] = False       # one-sided differences at the ends
    if np.count_nonzero(inside) < 5:
        raise FitError(f"{np.count_nonzero(inside)} sweep points within +-{half_width:g} V "
                       "of the bias, need 5")
    if not (np.all(current[inside] > 0) and np.all(gm[inside] > 0)):
        raise FitError("current and gm must be positive about the bias")
    exponent = float(np.polyfit(np.log(current[inside]), np.log(gm[inside]), 1)[0])
    if not 0 < exponent <= GM_EXPONENT_MAX:
        raise FitError(f"gm grows as I^{exponent:.3g}: outside (0, {GM_EXPONENT_MAX:g}], as "
                       "neither a square law nor weak inversion gives")
    return exponent


# MODEL EQUATIONS

def linear_gain(parameters, frequency, load=150e-15, source=50.0, control=1.0):
    """V(RF_OUT)/V(RF_IN) and V(RF_IN) per volt of source EMF, from the model's
    small-signal equations (nodal analysis) at gain control k_g = control (1 high gain,
    0 low gain); a check on the compiled model."""
    p = blended(parameters, control)
    high = parameters
    omega = 2 * math.pi * frequency
    rf_in, nb, n1, lgm, g, s, d = range(7)
    matrix = np.zeros((7, 7), dtype=complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    def jw(capacitance):
        return 1j * omega * capacitance

    def series_rc(resistance, capacitance):
        return jw(capacitance) / (1 + jw(capacitance) * resistance)

    branch(rf_in, None, 1 / source + jw(p["c_pin"]))
    # the kit's ESD pairs: the primary at RF_IN, the secondary at G
    branch(rf_in, None, series_rc(p["r_esd1"], p["c_esd1"]))
    branch(g, None, series_rc(p["r_esd2"], p["c_esd2"]))
    branch(rf_in, nb, 1 / p["r_b"])
    branch(nb, n1, jw(p["c_b"]))
    branch(n1, None, jw(p["c_n1"]))
    branch(n1, lgm, 1 / (1j * omega * p["l_g"]))
    branch(lgm, g, 1 / p["r_lg"])
    branch(s, None, 1 / (1j * omega * p["l_s"] + p["r_ls"]))
    branch(d, None, 1 / (1j * omega * p["l_d"] + p["r_ld"]) + 1 / p["r_dq"] + jw(load))
    branch(g, s, p["g_gs"] + jw(p["c_t"]))
    branch(g, d, p["g_gd"] + jw(p["c_gd"]))
    branch(d, s, p["g_ds"] + jw(p["c_ds"]))
    branch(g, None, p["g_g"] + jw(p["c_g"]))
    branch(s, None, p["g_s"] + jw(p["c_s"]))
    branch(d, None, p["g_out"] + jw(p["c_out"]))
    # M1's whole current leaves S; the D side takes the share a_g of gm, and its own
    # phase and body terms; the rest comes from VDD (ground here)
    gm = high["gm"] + jw(high["c_m"])
    gmb = high["gmb"] + jw(high["c_mb"])
    gm_d = p["a_g"] * high["gm"] + jw(p["c_m"])
    gmb_d = p["gmb"] + jw(p["c_mb"])
    matrix[d, g] += gm_d
    matrix[d, s] -= gm_d + gmb_d
    matrix[s, g] -= gm - p["g_sg"] - jw(p["c_sg"])
    matrix[s, s] += gm + gmb
    excitation = np.zeros(7, dtype=complex)
    excitation[rf_in] = 1 / source
    voltages = np.linalg.solve(matrix, excitation)
    return voltages[d] / voltages[rf_in], voltages[rf_in]


# MODEL PARAMETERS

LARGE_SIGNAL = M1_LAW + CASCODE_LAW + ("v_gs0", "v_ds10", "v_dm0", "c_dm", "c_gd1", "d_g2", "d_g3",
                                       "w_nl")


def model_parameters(core, noise, passives, bias, detector, large, knee, wake, low=None):
    """The .va parameters from the fitted pieces; core and passives in SI units. large
    holds M1's and the cascode's laws with their bias (LARGE_SIGNAL). low, if given,
    holds the low-gain fit: the '_lo' branches of steered_core_parameters with a_sig,
    a_dc, v_ds0_lo, v_d0_lo, i_nd2_lo and i_ng2_lo."""
    missing = [name for name in LARGE_SIGNAL if name not in large]
    if missing:
        raise FitError(f"the large-signal fit has no {', '.join(missing)}")
    parameters = dict(core)
    parameters["c_out"] = core["c_out"] + passives["c_out_extra"]
    parameters.update({
        "c_pin": passives["c_pin"], "c_b": passives["c_b"], "r_b": passives["r_b"],
        "c_esd1": passives["c_esd1"], "r_esd1": passives["r_esd1"],
        "c_esd2": passives["c_esd2"], "r_esd2": passives["r_esd2"],
        "c_n1": passives["c_n1"], "l_g": passives["l_g"], "r_lg": passives["r_lg"],
        "l_s": passives["l_s"], "r_ls": passives["r_ls"],
        "l_d": passives["l_d"], "r_ld": passives["r_ld"], "r_dq": passives["r_dq"],
        "i_core": bias["i_core"], "v_ds0": bias["v_ds0"], "v_d0": bias["v_d0"],
        "i_rep": bias["i_rep"],
        "r_sw": bias["r_sw"],
        "i_fol": bias["i_fol"],
        "i_nd2": noise[D], "i_ng2": noise[G],
        "v_knee": knee[0], "n_knee": knee[1],
        "tau_wake": wake["tau_wake"], "n_gm": wake["n_gm"],
        "k_det": detector["k_det"], "v_off": detector["v_off"],
        "r_out": detector["r_out"], "c_f": detector["tau_det"] / detector["r_out"],
    })
    parameters.update({name: large[name] for name in LARGE_SIGNAL})
    if low is not None:
        wanted = [f"{name}_lo" for name in LOW_GAIN_BRANCHES] + [
            "a_sig", "a_dc", "v_ds0_lo", "v_d0_lo", "i_nd2_lo", "i_ng2_lo"]
        missing = [name for name in wanted if name not in low]
        if missing:
            raise FitError(f"the low-gain fit has no {', '.join(missing)}")
        for name in wanted:
            parameters[name] = low[name]
        # the top level's wiring at RF_OUT is the same in both modes
        parameters["c_out_lo"] = low["c_out_lo"] + passives["c_out_extra"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"model parameter {name} is {value}")
    return parameters
