import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

OMEGA = 2 * math.pi * 2.44e9

# A core with typed-in branches, in the structure of model/lna.va
CORE = {"gm": 32e-3, "c_m": -340e-15, "gmb": 5.7e-3, "c_mb": 50e-15,
        "g_gs": 0.18e-3, "c_t": 380e-15, "g_gd": -15e-6, "c_gd": 9.5e-15, "g_g": 0.15e-3, "c_g": 90e-15,
        "g_s": 0.3e-3, "c_s": 230e-15, "g_sg": -0.4e-3, "c_sg": -200e-15, "g_ds": 0.19e-3, "c_ds": 4.8e-15,
        "g_out": 16e-6, "c_out": 140e-15}


def branch(conductance, capacitance):
    return conductance + 1j * OMEGA * capacitance


def core_matrix(core):
    """Y of the model's core (ports G, S, D against ground), by nodal stamps."""
    y = np.zeros((3, 3), dtype=complex)
    g, s, d = range(3)

    def stamp(a, b, value):
        y[a, a] += value
        y[b, b] += value
        y[a, b] -= value
        y[b, a] -= value

    stamp(g, s, branch(core["g_gs"], core["c_t"]))
    stamp(g, d, branch(core["g_gd"], core["c_gd"]))
    stamp(d, s, branch(core["g_ds"], core["c_ds"]))
    y[g, g] += branch(core["g_g"], core["c_g"])
    y[s, s] += branch(core["g_s"], core["c_s"])
    y[d, d] += branch(core["g_out"], core["c_out"])
    # drain current gm vgs + gmb vsb flows from D to S inside the core
    gm = branch(core["gm"], core["c_m"])
    gmb = branch(core["gmb"], core["c_mb"])
    y[d, g] += gm
    y[d, s] -= gm + gmb
    y[s, g] -= gm
    y[s, s] += gm + gmb
    y[s, g] += branch(core["g_sg"], core["c_sg"])
    return y


# CORE

def test_core_parameters_come_back():
    parameters, residual = model_fit.core_parameters(core_matrix(CORE), OMEGA)
    expected = abs(branch(-0.4e-3, -200e-15)) / abs(branch(32e-3, -340e-15))
    assert residual == pytest.approx(expected, rel=1e-9, abs=0)
    for name, value in CORE.items():
        assert parameters[name] == pytest.approx(value, rel=1e-9, abs=0), name


def test_core_parameters_see_a_factor_of_two_and_a_sign():
    doubled = dict(CORE, gm=2 * CORE["gm"], c_gd=2 * CORE["c_gd"], c_m=-CORE["c_m"])
    parameters, _ = model_fit.core_parameters(core_matrix(doubled), OMEGA)
    assert parameters["gm"] == pytest.approx(64e-3, rel=1e-9, abs=0)
    assert parameters["c_gd"] == pytest.approx(19e-15, rel=1e-9, abs=0)
    assert parameters["c_m"] == pytest.approx(340e-15, rel=1e-9, abs=0)


# LOW GAIN: a typed-in low-gain core; M1's gm and gmb act at S, the share a_sig of gm
# and the D side's own phase and body terms at D
LOW = {"c_m_lo": -80e-15, "gmb_lo": 1.4e-3, "c_mb_lo": 6e-15, "g_gs_lo": 0.16e-3,
       "c_t_lo": 360e-15, "g_gd_lo": 2e-6, "c_gd_lo": 1.2e-15, "g_g_lo": 0.1e-3,
       "c_g_lo": 67e-15, "g_s_lo": 0.63e-3, "c_s_lo": 296e-15, "g_sg_lo": -0.53e-3,
       "c_sg_lo": -250e-15, "g_ds_lo": 34e-6, "c_ds_lo": -0.2e-15, "g_out_lo": 0.32e-3,
       "c_out_lo": 160e-15}
SHARE = 0.255


def steered_matrix(core, low, share):
    """Y of the model's core in low gain (ports G, S, D against ground), by nodal stamps."""
    passive = {name: low[f"{name}_lo"] for name in
               ("g_gs", "c_t", "g_gd", "c_gd", "g_g", "c_g", "g_s", "c_s", "g_sg", "c_sg",
                "g_ds", "c_ds", "g_out", "c_out")}
    y = core_matrix(dict(core, **passive, gm=0.0, c_m=0.0, gmb=0.0, c_mb=0.0))
    g, s, d = range(3)
    gm = branch(core["gm"], core["c_m"])
    gmb = branch(core["gmb"], core["c_mb"])
    gm_d = branch(share * core["gm"], low["c_m_lo"])
    gmb_d = branch(low["gmb_lo"], low["c_mb_lo"])
    # into D: the share; out of S: M1's whole current (the rest comes from VDD)
    y[d, g] += gm_d
    y[d, s] -= gm_d + gmb_d
    y[s, g] -= gm
    y[s, s] += gm + gmb
    return y


def test_steered_core_parameters_come_back():
    low, share = model_fit.steered_core_parameters(steered_matrix(CORE, LOW, SHARE), CORE, OMEGA)
    assert share == pytest.approx(SHARE, rel=1e-9, abs=0)
    assert set(low) == set(LOW)
    for name, value in LOW.items():
        assert low[name] == pytest.approx(value, rel=1e-9, abs=1e-21), name


def test_steered_core_in_high_gain_is_the_core():
    # with no current steered the low-gain fit is the high-gain one, share 1
    low, share = model_fit.steered_core_parameters(core_matrix(CORE), CORE, OMEGA)
    assert share == pytest.approx(1.0, rel=1e-12, abs=0)
    for name in model_fit.LOW_GAIN_BRANCHES:
        assert low[f"{name}_lo"] == pytest.approx(CORE[name], rel=1e-9, abs=1e-21), name


def test_steered_core_that_cannot_be_fails():
    with pytest.raises(FitError):   # more gm at D than M1 has
        model_fit.steered_core_parameters(steered_matrix(CORE, LOW, 1.5), CORE, OMEGA)
    with pytest.raises(FitError):   # none, or the wrong sign
        model_fit.steered_core_parameters(steered_matrix(CORE, LOW, -0.1), CORE, OMEGA)
    with pytest.raises(FitError):
        model_fit.steered_core_parameters(steered_matrix(CORE, LOW, SHARE),
                                          dict(CORE, gm=float("nan")), OMEGA)
    with pytest.raises(FitError):
        model_fit.steered_core_parameters(np.eye(2), CORE, OMEGA)


def test_dc_share():
    assert model_fit.dc_share(0.8e-3, 3.2e-3) == pytest.approx(0.25, rel=1e-12, abs=0)
    assert model_fit.dc_share(3.2001e-3, 3.2e-3) == 1.0   # rounding above 1 is held at 1
    for drain, source in ((4e-3, 3.2e-3), (-1e-3, 3.2e-3), (1e-3, 0.0), (float("nan"), 1e-3)):
        with pytest.raises(FitError):
            model_fit.dc_share(drain, source)


def test_blended_branches():
    parameters = dict(CORE, **LOW, a_sig=SHARE)
    assert model_fit.blended(parameters, 1.0)["c_t"] == CORE["c_t"]
    low = model_fit.blended(parameters, 0.0)
    assert low["c_t"] == LOW["c_t_lo"] and low["a_g"] == SHARE
    half = model_fit.blended(parameters, 0.5)
    assert half["g_out"] == pytest.approx(0.5 * (CORE["g_out"] + LOW["g_out_lo"]), rel=1e-12)
    assert half["a_g"] == pytest.approx(0.5 * (1 + SHARE), rel=1e-12)
    assert half["gm"] == CORE["gm"]     # M1's own gm is not blended
    with pytest.raises(FitError):
        model_fit.blended(parameters, 1.5)


def test_admittance_matrix_from_three_drives():
    y = core_matrix(CORE)
    generator = np.random.default_rng(3)
    voltages = np.eye(3) + 0.01 * (generator.normal(size=(3, 3)) + 1j * generator.normal(size=(3, 3)))
    found = model_fit.admittance_matrix(voltages, y @ voltages)
    assert np.allclose(found, y, rtol=1e-10, atol=0)


def test_unbiased_core_fails():
    with pytest.raises(FitError, match="not biased"):
        model_fit.core_parameters(core_matrix(dict(CORE, gm=-1e-4)), OMEGA)


def test_singular_drives_fail():
    with pytest.raises(FitError, match="singular"):
        model_fit.admittance_matrix(np.ones((3, 3)), np.ones((3, 3)))


def test_garbled_matrix_fails():
    y = core_matrix(CORE)
    y[1, 2] = np.nan
    with pytest.raises(FitError):
        model_fit.core_parameters(y, OMEGA)
    with pytest.raises(FitError):
        model_fit.admittance_matrix(np.eye(2), np.eye(2))


# NOISE

def test_short_circuit_noise_comes_back():
    y = core_matrix(CORE)
    termination = 0.1
    currents = np.array([3.7e-24, 1e-22, 4.2e-22])
    impedance = np.linalg.inv(y + np.eye(3) / termination)
    voltages = np.sqrt(currents) * np.abs(np.diag(impedance))
    found = model_fit.short_circuit_noise(y, termination, voltages)
    assert np.allclose(found, currents, rtol=1e-12, atol=0)


def test_noise_with_a_missing_port_fails():
    with pytest.raises(FitError):
        model_fit.short_circuit_noise(core_matrix(CORE), 0.1, [1e-12, 1e-12])
    with pytest.raises(FitError):
        model_fit.short_circuit_noise(core_matrix(CORE), 0.1, [1e-12, float("nan"), 1e-12])


# CUBIC

def test_cubic_coefficients_come_back():
    centre = 0.58
    voltage = centre + np.arange(-0.0525, 0.0526, 0.0025)
    x = voltage - centre
    current = 3.2e-3 + 31.5e-3 * x + 0.104 * x ** 2 - 0.065 * x ** 3
    g1, g2, g3 = model_fit.cubic_coefficients(voltage, current, centre, 0.05)
    assert g1 == pytest.approx(31.5e-3, rel=1e-9, abs=0)
    assert g2 == pytest.approx(0.104, rel=1e-7, abs=0)
    assert g3 == pytest.approx(-0.065, rel=1e-6, abs=0)


def test_short_or_one_sided_sweep_fails():
    voltage = np.linspace(0.58, 0.63, 21)
    with pytest.raises(FitError, match="both sides"):
        model_fit.cubic_coefficients(voltage, 1e-3 * voltage, 0.6, 0.03)
    with pytest.raises(FitError, match="need 9"):
        model_fit.cubic_coefficients(voltage[:5], voltage[:5], 0.6, 0.05)
    with pytest.raises(FitError, match="not positive"):
        model_fit.cubic_coefficients(voltage, -voltage, 0.605, 0.02)


# KNEE

def test_knee_factor_is_flat_at_the_bias():
    v_ds0 = 1.16
    assert model_fit.knee_factor(v_ds0, 0.12, 1.1, v_ds0) == pytest.approx(1, rel=1e-12)
    step = 1e-5
    slope = (model_fit.knee_factor(v_ds0 + step, 0.12, 1.1, v_ds0)
             - model_fit.knee_factor(v_ds0 - step, 0.12, 1.1, v_ds0)) / (2 * step)
    assert abs(slope) < 1e-6
    assert model_fit.knee_factor(0.3, 0.12, 1.1, v_ds0) < 0.9


def test_knee_parameters_come_back():
    v_ds0 = 1.1594
    vds = np.arange(0.0, v_ds0 + 0.4, 0.01)
    current = 3.17e-3 * (model_fit.knee_factor(vds, 0.121, 1.12, v_ds0)
                         + 0.03 * (vds - v_ds0))
    v_knee, n_knee, rms = model_fit.knee_parameters(vds, current, v_ds0, 0.4)
    assert v_knee == pytest.approx(0.121, rel=1e-5, abs=0)
    assert n_knee == pytest.approx(1.12, rel=1e-5, abs=0)
    assert rms < 1e-6


def test_garbled_or_short_knee_sweep_fails():
    v_ds0 = 1.16
    vds = np.arange(0.0, v_ds0 + 0.4, 0.01)
    current = 3.2e-3 * model_fit.knee_factor(vds, 0.12, 1.1, v_ds0)
    with pytest.raises(FitError, match="NaN"):
        model_fit.knee_parameters(vds, np.where(vds > 0.5, np.nan, current), v_ds0)
    with pytest.raises(FitError, match="does not reach"):
        model_fit.knee_parameters(vds[vds > 0.6], current[vds > 0.6], v_ds0)
    with pytest.raises(FitError, match="does not reach"):
        model_fit.knee_parameters(vds[vds < 1.2], current[vds < 1.2], v_ds0)
    with pytest.raises(FitError, match="not positive"):
        model_fit.knee_parameters(vds, -current, v_ds0)
    with pytest.raises(FitError, match="does not fit"):
        noise = np.random.default_rng(5).normal(size=vds.shape)
        model_fit.knee_parameters(vds, current * (1 + 0.3 * noise), v_ds0)
    with pytest.raises(FitError, match="shape"):
        model_fit.knee_parameters(vds, current[:-1], v_ds0)


# PASSIVES

def test_series_elements():
    r, inductance = model_fit.series_element(14.6 + 1j * OMEGA * 9.5e-9, OMEGA)
    assert (r, inductance) == (pytest.approx(14.6, rel=1e-12, abs=0),
                               pytest.approx(9.5e-9, rel=1e-12, abs=0))
    r, capacitance = model_fit.series_element(0.055 - 1j / (OMEGA * 4.06e-12), OMEGA)
    assert capacitance == pytest.approx(4.06e-12, rel=1e-12, abs=0)
    with pytest.raises(FitError):
        model_fit.series_element(-1 + 1j, OMEGA)
    with pytest.raises(FitError):
        model_fit.series_element(50 + 0j, OMEGA)
    with pytest.raises(FitError):
        model_fit.shunt_capacitance(1e-3 - 1e-3j, OMEGA)


# DETECTOR

def detector_waveform(v_off, step, tau, start, stop, frequency=2.44e9):
    time = np.arange(0, stop, 1 / (40 * frequency))
    after = np.clip(time - start, 0, None)
    ripple = 0.002 * np.sin(2 * math.pi * 2 * frequency * time) * (time > start)
    return time, v_off + step * (1 - np.exp(-after / tau)) + ripple


def test_detector_parameters_come_back():
    on = (70e-9, 70e-9 + 49 / 2.44e9)
    time, vdet = detector_waveform(0.70, 0.044, 6e-9, 30e-9, on[1] + 1e-10)
    found = model_fit.detector_parameters(time, vdet, 0.08, 2.44e9, 30e-9, (20e-9, 30e-9), on)
    assert found["v_off"] == pytest.approx(0.70, rel=1e-6, abs=0)
    assert found["k_det"] == pytest.approx(0.044 / 0.08 ** 2, rel=1e-3, abs=0)
    # the step is read at period centres, so tau comes back within one period
    assert abs(found["tau_det"] - 6e-9) < 1 / 2.44e9


def test_detector_without_a_step_fails():
    on = (70e-9, 70e-9 + 49 / 2.44e9)
    time, vdet = detector_waveform(0.70, -0.01, 6e-9, 30e-9, on[1] + 1e-10)
    with pytest.raises(FitError, match="not positive"):
        model_fit.detector_parameters(time, vdet, 0.08, 2.44e9, 30e-9, (20e-9, 30e-9), on)
    with pytest.raises(MeasurementError, match="not covered"):
        model_fit.detector_parameters(time[:100], vdet[:100], 0.08, 2.44e9, 30e-9,
                                      (20e-9, 30e-9), on)


# WAKE-UP

EDGE = 1.0005e-6
FINAL = (2.5e-6, 3e-6)


def wake_waveform(final, tau, delay=0.0, step=2e-9):
    time = np.arange(0, 3e-6 + step / 2, step)
    after = np.clip(time - EDGE - delay, 0, None)
    return time, final * (1 - np.exp(-after / tau))


def test_wake_time_constant_comes_back():
    time, current = wake_waveform(3.2e-3, 0.17e-6, step=0.5e-9)
    tau, final, settle = model_fit.wake_parameters(time, current, EDGE, FINAL)
    # 1.5 us after the edge the waveform is 1.5e-4 short of its end
    assert final == pytest.approx(3.2e-3, rel=3e-4, abs=0)
    assert tau == pytest.approx(0.17e-6, rel=2e-3, abs=0)
    assert settle == pytest.approx(0.17e-6 * math.log(50), abs=0.5e-9)


def test_wake_after_a_delay_counts_the_delay():
    # lna_bias restarts before the gate follows: the 63 % time holds both
    time, current = wake_waveform(3.2e-3, 0.05e-6, delay=0.12e-6, step=0.5e-9)
    tau, _, settle = model_fit.wake_parameters(time, current, EDGE, FINAL)
    assert tau == pytest.approx(0.17e-6, rel=2e-3, abs=0)
    assert settle == pytest.approx(0.12e-6 + 0.05e-6 * math.log(50), abs=0.5e-9)


def test_wake_that_fails_fails():
    time, current = wake_waveform(3.2e-3, 0.17e-6)
    with pytest.raises(FitError, match="never starts"):
        model_fit.wake_parameters(time, 1e-12 * np.sin(time * 1e7) - 1e-9, EDGE, FINAL)
    with pytest.raises(FitError, match="not settled"):
        slow_time, slow = wake_waveform(3.2e-3, 1e-6)
        model_fit.wake_parameters(slow_time, slow, EDGE, FINAL)
    with pytest.raises(FitError, match="not off"):
        model_fit.wake_parameters(time, current + 0.1e-3, EDGE, FINAL)
    with pytest.raises(FitError, match="NaN"):
        model_fit.wake_parameters(time, np.where(time > 2e-6, np.nan, current), EDGE, FINAL)
    with pytest.raises(FitError, match="cover"):
        model_fit.wake_parameters(time[time < 2.8e-6], current[time < 2.8e-6], EDGE, FINAL)


def test_gm_exponent_of_the_two_laws():
    centre = 0.58
    voltage = centre + np.arange(-0.0525, 0.0526, 0.0025)
    square = 0.1 * (voltage - 0.4) ** 2
    assert model_fit.gm_exponent(voltage, square, centre, 0.01) == pytest.approx(0.5, rel=1e-9)
    weak = 1e-6 * np.exp((voltage - centre) / (1.4 * 0.02585))
    assert model_fit.gm_exponent(voltage, weak, centre, 0.01) == pytest.approx(1.0, rel=1e-9)
    # between the two: I ~ (v - vt)^3 gives gm ~ I^(2/3)
    between = 0.1 * (voltage - 0.4) ** 3
    assert model_fit.gm_exponent(voltage, between, centre, 0.01) == pytest.approx(2 / 3, rel=1e-4)


def test_gm_exponent_out_of_its_laws_fails():
    centre = 0.58
    voltage = centre + np.arange(-0.0525, 0.0526, 0.0025)
    with pytest.raises(FitError, match="outside"):
        # I = 1 / (v1 - v) gives gm = I^2
        model_fit.gm_exponent(voltage, 1e-3 / (0.7 - voltage), centre, 0.01)
    with pytest.raises(FitError, match="positive"):
        model_fit.gm_exponent(voltage, -voltage, centre, 0.01)
    with pytest.raises(FitError, match="need 5"):
        model_fit.gm_exponent(voltage, voltage ** 2, 0.7, 0.01)


# SIMULATION OUTPUT

def test_read_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nvg0 = 0.58\nicore = 3.2E-03\nother text = here\n")
    assert model_fit.read_values(log, ["vg0", "icore"]) == {"vg0": 0.58, "icore": 3.2e-3}
    with pytest.raises(FitError, match="no value for rsw"):
        model_fit.read_values(log, ["vg0", "rsw"])
    log.write_text("vg0 = 0.58\nvg0 = 0.59\n")
    with pytest.raises(FitError, match="twice"):
        model_fit.read_values(log, ["vg0"])
    log.write_text("vg0 = nan\n")
    with pytest.raises(FitError):
        model_fit.read_values(log, ["vg0"])
    with pytest.raises(FitError, match="not found"):
        model_fit.read_values(tmp_path / "missing.log", ["vg0"])


def test_complex_columns(tmp_path):
    path = tmp_path / "y.txt"
    path.write_text("frequency v(g) v(g) i(vg) i(vg)\n2.44e9 1 0.5 -1e-3 2e-3\n")
    values = model_fit.complex_at(path, ["v(g)", "i(vg)"], 2.44e9)
    assert values == {"v(g)": 1 + 0.5j, "i(vg)": -1e-3 + 2e-3j}
    path.write_text("frequency v(g)\n2.44e9 1\n")
    with pytest.raises(FitError, match="real"):
        model_fit.complex_at(path, ["v(g)"], 2.44e9)
    path.write_text("frequency v(g) v(g)\n2.44e9 1\n")
    with pytest.raises(MeasurementError):
        model_fit.complex_at(path, ["v(g)"], 2.44e9)
    path.write_text("time v(g) v(g)\n0 1 0\n")
    with pytest.raises(FitError, match="frequency"):
        model_fit.complex_at(path, ["v(g)"], 2.44e9)


# LARGE SIGNAL

M1 = {"i_s1": 0.8e-3, "v_t1": 0.46, "v_n1": 0.075, "th1": 0.2, "sig1": 0.06, "v_k0": 0.04,
      "v_k1": 0.28, "m_k": 2.1}
CASCODE = {"i_s2": 0.7e-3, "v_p2": 0.70, "v_n2": 0.066, "th2": 0.1}
LARGE = dict(M1, **CASCODE, v_gs0=0.58, v_ds10=0.56, v_dm0=0.56, c_dm=400e-15, c_gd1=60e-15, d_g2=0.0,
             d_g3=0.0, w_nl=0.1)


def m1_grid():
    vg, vd = np.meshgrid(np.arange(0.18, 1.13, 0.025), np.arange(0.0, 1.0001, 0.02),
                         indexing="ij")
    return vg.ravel(), vd.ravel()


def test_m1_law_comes_back():
    vg, vd = m1_grid()
    law, rms = model_fit.m1_law_parameters(vg, vd, model_fit.m1_current(vg, vd, M1), 0.58,
                                           0.56)
    assert rms < 1e-3
    # the current, not each parameter, is what the model uses
    assert model_fit.m1_current(vg, vd, law) == pytest.approx(
        model_fit.m1_current(vg, vd, M1), rel=1e-2, abs=5e-6)
    assert law["v_t1"] == pytest.approx(0.46, abs=0.01)


def test_m1_law_knee_and_square():
    # at a drain far above the knee the current is the gate law alone; at 0 V it is 0
    p = dict(M1, v_k1=0.0, v_k0=1e-3, sig1=0.0, th1=0.0)
    level = math.log1p(math.exp((0.7 - 0.46) / 0.075))
    assert float(model_fit.m1_current(0.7, 1.0, p)) == pytest.approx(0.8e-3 * level ** 2,
                                                                     rel=1e-6)
    assert float(model_fit.m1_current(0.7, 0.0, M1)) == 0.0


def test_m1_law_that_cannot_fit_fails():
    vg, vd = m1_grid()
    with pytest.raises(FitError):
        model_fit.m1_law_parameters(vg, vd, 1e-3 * np.sin(40 * vg) * vd, 0.58, 0.56)
    inside = vd < 0.3
    with pytest.raises(FitError, match="knee to above"):
        model_fit.m1_law_parameters(vg[inside], vd[inside],
                                    model_fit.m1_current(vg[inside], vd[inside], M1), 0.58, 0.56)


def test_cascode_law_comes_back():
    vs = np.arange(0.0, 0.8601, 0.01)
    law, rms = model_fit.cascode_law_parameters(vs, model_fit.cascode_current(vs, CASCODE),
                                                0.56)
    assert rms < 1e-3
    assert model_fit.cascode_current(vs, law) == pytest.approx(
        model_fit.cascode_current(vs, CASCODE), rel=1e-2, abs=5e-6)
    with pytest.raises(FitError, match="does not fall"):
        model_fit.cascode_law_parameters(vs, vs * 1e-3, 0.56)


def test_core_current_is_the_bias_at_the_bias():
    # the DC balance of DM returns M1's current at the bias, and the cascode passes it
    current = model_fit.core_current([0.0], LARGE)
    assert current[0] == pytest.approx(float(model_fit.m1_current(0.58, 0.56, LARGE)),
                                       rel=1e-9)


def test_local_terms_come_back():
    # a core sweep made with known local terms gives them back
    vgs = np.arange(-0.0525, 0.05251, 0.0025)
    current = model_fit.core_current(vgs, LARGE, 0.02, -0.05)
    d_g2, d_g3 = model_fit.local_terms(vgs, current, LARGE, 0.05)
    assert d_g2 == pytest.approx(0.02, rel=1e-2, abs=1e-4)
    assert d_g3 == pytest.approx(-0.05, rel=1e-2, abs=1e-4)
    none = model_fit.local_terms(vgs, model_fit.core_current(vgs, LARGE), LARGE, 0.05)
    assert none == pytest.approx((0.0, 0.0), abs=1e-4)


def test_model_parameters_carry_the_large_signal_fit():
    passives = {"c_out_extra": 30e-15, "c_pin": 30e-15, "c_b": 4e-12, "r_b": 0.05,
                "c_n1": 20e-15, "l_g": 9.5e-9, "r_lg": 14.6, "l_s": 0.45e-9, "r_ls": 0.69,
                "l_d": 9e-9, "r_ld": 13.8, "r_dq": 99.0, "c_esd1": 55e-15, "r_esd1": 3.4,
                "c_esd2": 52e-15, "r_esd2": 3.5}
    bias = {"i_core": 3.2e-3, "v_ds0": 1.16, "v_d0": 1.16, "i_rep": 54e-6, "r_sw": 1e3, "i_fol": 33e-6}
    detector = {"k_det": 6.9, "v_off": 0.70, "r_out": 120e3, "tau_det": 14e-9}
    parameters = model_fit.model_parameters(CORE, [1e-24, 2e-22, 4e-22], passives, bias,
                                            detector, LARGE,
                                            (0.12, 1.1, 0.01),
                                            {"tau_wake": 0.2e-6, "n_gm": 0.66})
    assert "g2" not in parameters and "g3" not in parameters
    assert parameters["i_s1"] == M1["i_s1"] and parameters["c_dm"] == 400e-15
    assert parameters["c_out"] == pytest.approx(170e-15, rel=1e-12, abs=0)
    assert parameters["c_f"] == pytest.approx(14e-9 / 120e3, rel=1e-12, abs=0)
    assert parameters["i_nd2"] == 4e-22 and parameters["i_ng2"] == 1e-24
    assert parameters["v_knee"] == 0.12 and parameters["n_knee"] == 1.1
    assert parameters["tau_wake"] == 0.2e-6
    assert parameters["n_gm"] == 0.66
    assert parameters["c_esd1"] == 55e-15 and parameters["r_esd2"] == 3.5
    assert "a_sig" not in parameters
    low = dict(LOW, a_sig=SHARE, a_dc=0.25, v_ds0_lo=1.19, v_d0_lo=1.19, i_nd2_lo=1.5e-22,
               i_ng2_lo=1e-24)
    both = model_fit.model_parameters(CORE, [1e-24, 2e-22, 4e-22], passives, bias, detector,
                                      LARGE, (0.12, 1.1, 0.01),
                                      {"tau_wake": 0.2e-6, "n_gm": 0.66}, low)
    # the top's wiring at RF_OUT is added in both modes
    assert both["c_out_lo"] == pytest.approx(190e-15, rel=1e-12, abs=0)
    assert both["a_sig"] == SHARE and both["a_dc"] == 0.25 and both["i_nd2_lo"] == 1.5e-22
    assert both["c_t_lo"] == LOW["c_t_lo"] and both["c_t"] == CORE["c_t"]
    with pytest.raises(FitError):
        model_fit.model_parameters(CORE, [1e-24, 2e-22, 4e-22], passives, bias, detector,
                                   LARGE, (0.12, 1.1, 0.01),
                                   {"tau_wake": 0.2e-6, "n_gm": 0.66},
                                   {k: v for k, v in low.items() if k != "a_dc"})
    with pytest.raises(FitError, match="large-signal"):
        model_fit.model_parameters(CORE, [1e-24, 2e-22, 4e-22], passives, bias, detector,
                                   {k: v for k, v in LARGE.items() if k != "c_dm"},
                                   (0.12, 1.1, 0.01), {"tau_wake": 0.2e-6, "n_gm": 0.66})
    with pytest.raises(FitError):
        model_fit.model_parameters(dict(CORE, gm=float("inf")), [0, 0, 0], passives, bias,
                                   detector, LARGE, (0.12, 1.1, 0.01),
                                   {"tau_wake": 0.2e-6, "n_gm": 0.66})


# MODEL EQUATIONS

MATCHED = {"c_pin": 0.0, "c_esd1": 0.0, "r_esd1": 1.0, "c_esd2": 0.0, "r_esd2": 1.0, "c_b": 1e-6, "r_b": 1e-6, "c_n1": 0.0, "l_g": 9.0e-9, "r_lg": 1e-6,
           "l_s": 0.5e-9, "r_ls": 1e-6, "l_d": 1e-3, "r_ld": 1e6, "r_dq": 100.0,
           "gm": 40e-3, "c_m": 0.0, "gmb": 0.0, "c_mb": 0.0, "g_gs": 0.0, "c_t": 400e-15,
           "g_gd": 0.0, "c_gd": 0.0, "g_g": 0.0, "c_g": 0.0, "g_s": 0.0, "c_s": 0.0,
           "g_sg": 0.0, "c_sg": 0.0, "g_ds": 0.0, "c_ds": 0.0, "g_out": 0.0, "c_out": 0.0}


def test_linear_gain_of_a_matched_stage():
    # Re Zin = gm Ls / Ct = 50 ohm at the input resonance, an ideal resistive load
    resonance = 1 / (2 * math.pi * math.sqrt((9.0e-9 + 0.5e-9) * 400e-15))
    gain, pin = model_fit.linear_gain(MATCHED, resonance, load=0.0)
    assert abs(pin) == pytest.approx(0.5, rel=1e-4, abs=0)
    omega = 2 * math.pi * resonance
    expected = 40e-3 * 100.0 * (0.01 / (omega * 400e-15)) / 0.5
    assert abs(gain) == pytest.approx(expected, rel=1e-4, abs=0)
    halved, _ = model_fit.linear_gain(dict(MATCHED, r_dq=50.0), resonance, load=0.0)
    assert abs(halved) == pytest.approx(expected / 2, rel=1e-4, abs=0)


def test_linear_gain_sees_the_esd_pairs_as_series_rc():
    # a pair at RF_IN alone: the pin's voltage is the divider of 50 ohm and the series RC
    omega = 2 * math.pi * 2.44e9
    parameters = dict(MATCHED, c_esd1=55e-15, r_esd1=3.4)
    _, pin = model_fit.linear_gain(parameters, 2.44e9, load=0.0)
    _, bare = model_fit.linear_gain(MATCHED, 2.44e9, load=0.0)
    z_in = 50.0 * bare / (1 - bare)
    z_esd = 3.4 + 1 / (1j * omega * 55e-15)
    shunt = 1 / (1 / z_in + 1 / z_esd)
    assert pin == pytest.approx(shunt / (50.0 + shunt), rel=1e-7)
    # the same pair at G lowers the input resonance: G's capacitance grows by about 55 fF
    _, at_g = model_fit.linear_gain(dict(MATCHED, c_esd2=55e-15, r_esd2=3.4), 2.44e9, load=0.0)
    assert abs(at_g - bare) > 0.01


def test_linear_gain_of_a_matched_stage_in_low_gain():
    # a quarter of gm reaches the load and nothing else changes: the gain falls by
    # 20 log 4 and the input match stays
    resonance = 1 / (2 * math.pi * math.sqrt((9.0e-9 + 0.5e-9) * 400e-15))
    low = {f"{name}_lo": MATCHED[name] for name in model_fit.LOW_GAIN_BRANCHES}
    parameters = dict(MATCHED, **low, a_sig=0.25)
    high, pin_high = model_fit.linear_gain(parameters, resonance, load=0.0)
    gain, pin = model_fit.linear_gain(parameters, resonance, load=0.0, control=0.0)
    assert abs(pin) == pytest.approx(abs(pin_high), rel=1e-9, abs=0)
    assert 20 * math.log10(abs(high / gain)) == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_compiled_model_follows_its_equations(tmp_path):
    # OpenVAF once dropped a second ddt() of a node within one statement; every
    # term of the compiled model is checked here against linear_gain
    parameters = dict(CORE, c_pin=30e-15, c_esd1=55e-15, r_esd1=3.4, c_esd2=52e-15, r_esd2=3.5,
                      c_b=4e-12, r_b=0.05, c_n1=20e-15, l_g=9.5e-9,
                      r_lg=14.6, l_s=0.45e-9, r_ls=0.69, l_d=9e-9, r_ld=13.8, r_dq=99.0,
                      i_core=3.2e-3, v_ds0=1.16, v_d0=1.16, **LOW, a_sig=SHARE, a_dc=0.25,
                      v_ds0_lo=1.19, v_d0_lo=1.19)
    osdi = tmp_path / "lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    (tmp_path / "check.sp").write_text(f"""compiled model against its equations
.model fit lna_model {values}
VDD vdd 0 1.2
VS src 0 dc 0 ac 1
RS src rf_in 50
CL rf_out 0 150f
RT test 0 1meg
N1 vdd 0 rf_in rf_out test 0 0 0 0 vdd vdd fit
VSL srcl 0 dc 0 ac 1
RSL srcl rf_inl 50
CLL rf_outl 0 150f
RTL testl 0 1meg
NL vdd 0 rf_inl rf_outl testl 0 0 0 0 vdd 0 fit
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 3 2.40e9 2.48e9
wrdata check.txt v(rf_in) v(rf_out) v(rf_inl) v(rf_outl)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    table = rfmeas.read_wrdata(tmp_path / "check.txt", min_points=3)
    for frequency, pin, out in zip(table.scale, table.column("v(rf_in)"),
                                   table.column("v(rf_out)")):
        gain, expected_pin = model_fit.linear_gain(parameters, frequency)
        assert out / pin == pytest.approx(gain, rel=1e-4)
        assert pin == pytest.approx(expected_pin, rel=1e-4)
    for frequency, pin, out in zip(table.scale, table.column("v(rf_inl)"),
                                   table.column("v(rf_outl)")):
        gain, expected_pin = model_fit.linear_gain(parameters, frequency, control=0.0)
        assert out / pin == pytest.approx(gain, rel=1e-4)
        assert pin == pytest.approx(expected_pin, rel=1e-4)


def test_compiled_model_wakes_on_en(tmp_path):
    # EN = 0: no core current, no replica current, the gain collapses; EN rising: the
    # core current follows 1 - exp(-t / tau_wake)
    tau = 0.2e-6
    osdi = tmp_path / "lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    copies = []
    for name, en in (("on", "vdd"), ("off", "0"), ("wake", "en")):
        copies.append(f"""VDD{name} vdd vdd_{name} 0
VS{name} src_{name} 0 dc 0 ac 1
RS{name} src_{name} in_{name} 50
CL{name} out_{name} 0 150f
VT{name} test_{name} 0 0.3
N{name} vdd_{name} 0 in_{name} out_{name} test_{name} 0 vdd 0 vdd {en} vdd fit""")
    (tmp_path / "wake.sp").write_text(f"""compiled model against EN
.model fit lna_model tau_wake={tau:g} n_gm=0.66
VDD vdd 0 1.2
VEN en 0 pwl(0 0 1u 0 1.001u 1.2)
{chr(10).join(copies)}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
op
echo "icore_on = $&i(vddon)"
echo "icore_off = $&i(vddoff)"
echo "irep_on = $&i(vton)"
echo "irep_off = $&i(vtoff)"
ac lin 1 2.44e9 2.44e9
let gain_on = db(v(out_on) / v(in_on))
let gain_off = db(v(out_off) / v(in_off))
echo "gain_on = $&gain_on"
echo "gain_off = $&gain_off"
tran 2n 3u 0 10n
wrdata wake.txt i(vddwake)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    log = tmp_path / "wake.log"
    log.write_text(result.stdout)
    values = model_fit.read_values(log, ["icore_on", "icore_off", "irep_on", "irep_off",
                                         "gain_on", "gain_off"])
    assert values["icore_on"] > 3e-3
    assert abs(values["icore_off"]) < 1e-9
    assert values["irep_on"] > 40e-6 and abs(values["irep_off"]) < 1e-9
    assert values["gain_on"] > 15 and values["gain_off"] < values["gain_on"] - 30
    table = rfmeas.read_wrdata(tmp_path / "wake.txt", min_points=50)
    found, final, _ = model_fit.wake_parameters(table.scale, table.column("i(vddwake)"),
                                                EDGE, FINAL)
    # exp(-1.5 us / tau) short of the operating point's current
    assert final == pytest.approx(values["icore_on"], rel=1e-3)
    assert found == pytest.approx(tau, rel=0.01)
