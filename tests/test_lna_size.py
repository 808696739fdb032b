import functools
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import device_sweep  # noqa: E402
import lna_size  # noqa: E402
from lna_size import DESIGN_NOISE, LONG_CHANNEL, Inputs, SizingError  # noqa: E402

OMEGA = 2 * math.pi * 2.44e9

# sizes are in farad and henry, far below approx's default absolute tolerance
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

# sg13_lv_nmos at L = 0.13 um, Vds = 0.6 V, tt, 27 C (rounded from the kit sweep)
KIT_ROWS = [
    (3.001, 0.450, 18.15, 6.711e-10, 4.468e-10, 7.753e9, 54.45, 723.3, 0.768),
    (5.969, 0.492, 14.81, 7.358e-10, 4.498e-10, 1.186e10, 88.37, 975.0, 0.823),
    (10.05, 0.530, 12.71, 7.856e-10, 4.528e-10, 1.641e10, 127.7, 980.7, 0.832),
    (16.13, 0.570, 11.04, 8.266e-10, 4.562e-10, 2.209e10, 178.0, 774.5, 0.822),
    (23.92, 0.608, 9.732, 8.571e-10, 4.597e-10, 2.814e10, 232.8, 519.3, 0.811),
    (35.06, 0.650, 8.511, 8.846e-10, 4.639e-10, 3.522e10, 298.4, 233.0, 0.804),
    (48.29, 0.690, 7.523, 9.070e-10, 4.682e-10, 4.205e10, 363.3, -23.59, 0.804),
    (64.12, 0.730, 6.674, 9.269e-10, 4.728e-10, 4.866e10, 428.0, -253.2, 0.811),
]
COARSE = Inputs(q_in_values=tuple(np.round(np.arange(0.5, 4.001, 0.05), 2)), density_points=60)


def kit_table():
    columns = np.array(KIT_ROWS).T
    return dict(zip(lna_size.DeviceRow._fields, columns))


def write_table(path, rows, header=",".join(lna_size.TABLE_COLUMNS)):
    path.write_text(header + "\n" + "\n".join(",".join(str(value) for value in row) for row in rows) + "\n")


# METHOD III WITH THE LONG-CHANNEL CONSTANTS

def test_noise_coefficients():
    a, b = lna_size.noise_coefficients(LONG_CHANNEL)
    assert a == approx(0.581, abs=0.002)
    assert b == approx(0.250, abs=0.002)


def test_q_in_optimum():
    assert lna_size.q_in_optimum_without_cext(LONG_CHANNEL) == approx(3.92, abs=0.02)


def test_f_min_slope():
    omega_t = 10 * OMEGA
    assert (lna_size.f_min(OMEGA, omega_t, LONG_CHANNEL) - 1) * omega_t / OMEGA == approx(0.775, abs=0.002)


def test_re_z_opt_bound():
    assert lna_size.re_z_opt_limit(1.0, 50.0, LONG_CHANNEL) == approx(0.61 * 50, abs=0.3)
    assert lna_size.re_z_opt_limit(2.0, 50.0, LONG_CHANNEL, r_min=2.0) < 0.61 * 2 * 50


def test_z_opt_real_part_at_r_one():
    ct = 1 / (2 * 50 * OMEGA * 2.0)
    value = lna_size.z_opt(OMEGA, ct, ct, 1e-9, LONG_CHANNEL)
    assert value.real == approx(0.6116 * 2.0 * 50, rel=0.01)
    assert value.imag == approx(1.250 * 2 * 2.0 * 50 / 1.900 - OMEGA * 1e-9, rel=0.01)


def test_noise_resistance():
    assert lna_size.noise_resistance(40e-3, LONG_CHANNEL) == approx(16.67, abs=0.01)
    assert lna_size.noise_resistance(40e-3, DESIGN_NOISE) == approx(31.25, abs=0.01)


def test_no_exact_match_at_q_in_one():
    assert not lna_size.exact_noise_match(1.0, 50.0, 50.0, LONG_CHANNEL)
    assert not lna_size.exact_noise_match(1.6, 50.0, 50.0, LONG_CHANNEL)
    assert lna_size.exact_noise_match(1.7, 50.0, 50.0, LONG_CHANNEL)
    assert not lna_size.exact_noise_match(1.7, 60.0, 50.0, LONG_CHANNEL)


def test_design_point_scales_the_device():
    row = lna_size.DeviceRow(20.0, 0.6, 10.0, 8e-10, 4.5e-10, 2.5e10, 200.0, 500.0, 0.8)
    point = lna_size.design_point(2.0, row, DESIGN_NOISE, Inputs())
    assert point.width == approx(165e-6)
    assert point.cgs == approx(132e-15)
    assert point.cgd == approx(74.25e-15)
    assert point.gm == approx(33e-3)
    assert point.cext == approx(45.64e-15, rel=1e-3)
    assert point.iip3_dbm == approx(-4.77, rel=1e-3)


def test_design_point_reports_no_exact_match():
    row = lna_size.resample(kit_table(), 60)[30]
    point = lna_size.design_point(1.0, row, LONG_CHANNEL, Inputs())
    assert point is not None and not point.exact_match


# PARTS

def test_gate_fingers_both_ends():
    assert lna_size.gate_fingers(100e-6, 7.0, 0.13e-6, 2.0) == 15
    assert lna_size.gate_resistance(100e-6, 15, 7.0, 0.13e-6) == approx(1.994, abs=0.002)
    assert lna_size.gate_resistance(100e-6, 14, 7.0, 0.13e-6) > 2.0


def test_iip3_from_taylor_coefficients():
    assert lna_size.a_iip3(3.0, -1.0) == approx(2.0)
    assert lna_size.iip3_dbm(1.0, 1.0, 50.0) == approx(3.98, abs=0.01)
    assert lna_size.iip3_dbm(1.0, 2.0, 50.0) == approx(3.98 - 6.02, abs=0.01)


def test_inductors_meet_input_match():
    ct, cb, gm = 400e-15, 5e-12, 40e-3
    ls, lg = lna_size.inductors(OMEGA, ct, cb, gm, 50.0, 0.0, 1e12, 1e12)
    assert ls == approx(0.5e-9, rel=1e-6)
    assert lg == approx(1 / (OMEGA**2 * ct) + 1 / (OMEGA**2 * cb) - 0.5e-9, rel=1e-6)
    ls, lg = lna_size.inductors(OMEGA, ct, cb, gm, 50.0, 1.0, 10.0, 20.0)
    assert gm * ls / ct + 1.0 + OMEGA * lg / 10.0 + OMEGA * ls / 20.0 == approx(50.0)
    assert ls + lg == approx(1 / (OMEGA**2 * ct) + 1 / (OMEGA**2 * cb))


# TOTAL F

def noise_factor_with_tank(tank_resistance):
    z_source = 60 + 120j
    return lna_size.total_noise_factor(
        50.0, {"Lg": 10.0}, z_source, 1 / (30 + 110j), 1.1, 30.0, 58 + 120j, 20e3, tank_resistance, 10.0
    )


def test_tank_term_is_in_f():
    with_tank, terms = noise_factor_with_tank(100.0)
    without_tank, _ = noise_factor_with_tank(0.0)
    assert terms["tank"] == approx(4 * 100 / (50 * 10**2))
    assert with_tank - without_tank == approx(0.08)


def test_loss_and_mismatch_terms():
    factor, terms = noise_factor_with_tank(0.0)
    assert terms["Lg"] == approx(0.2)
    assert terms["M1"] == approx(0.1 * 60 / 50)
    assert terms["RG"] == approx(abs(58 + 120j) ** 2 / (20e3 * 50))
    matched, matched_terms = lna_size.total_noise_factor(
        50.0, {"Lg": 10.0}, 60 + 120j, 1 / (60 + 120j), 1.1, 30.0, 58 + 120j, 20e3, 0.0, 10.0
    )
    assert matched_terms["mismatch"] == approx(0.0, abs=1e-12)
    assert factor - matched == approx(terms["mismatch"])
    assert terms["mismatch"] == approx(0.0462, abs=1e-4)


def test_design_point_tank_term_follows_gain():
    row = lna_size.resample(kit_table(), 60)[45]
    low = lna_size.design_point(2.0, row, DESIGN_NOISE, replace(Inputs(), gain_target_db=14.0))
    high = lna_size.design_point(2.0, row, DESIGN_NOISE, replace(Inputs(), gain_target_db=20.0))
    assert high.terms["tank"] == approx(4 * high.tank_resistance / (50 * high.gain**2))
    assert 20 * math.log10(high.gain) == approx(20.0)
    assert low.terms["tank"] == approx(high.terms["tank"] * 10 ** (6 / 20), rel=1e-6)


# CHOICE

def test_lower_lg_q_moves_q_in_down():
    chosen = [lna_size.choose(kit_table(), DESIGN_NOISE, replace(COARSE, gate_inductor_q=q)).best.q_in for q in (5, 10, 20)]
    assert chosen[0] < chosen[1] < chosen[2]
    assert 1.2 <= chosen[1] <= 1.8


def test_choice_meets_iip3_and_is_least_f():
    point, sweep, near = lna_size.choose(kit_table(), DESIGN_NOISE, replace(COARSE, iip3_target_dbm=-2.0))
    assert point.iip3_dbm >= -2.0
    assert point.noise_factor == min(entry.noise_factor for entry in sweep)
    rows = lna_size.resample(kit_table(), COARSE.density_points)
    others = [lna_size.design_point(point.q_in, row, DESIGN_NOISE, COARSE) for row in rows]
    assert all(other.noise_factor >= point.noise_factor for other in others if other and other.iip3_dbm >= -2.0)
    assert near["nf_db"][0] == approx(point.noise_figure_db)
    assert near["q_in"][0] <= point.q_in <= near["q_in"][1]
    unlimited = lna_size.choose(kit_table(), DESIGN_NOISE, replace(COARSE, iip3_target_dbm=-100.0)).best
    assert unlimited.noise_factor <= point.noise_factor


def test_impossible_iip3_fails():
    with pytest.raises(SizingError, match="IIP3"):
        lna_size.choose(kit_table(), DESIGN_NOISE, replace(COARSE, iip3_target_dbm=40.0))


def test_sizes_hold_their_equations():
    point = lna_size.choose(kit_table(), DESIGN_NOISE, COARSE).best
    assert point.ct == approx(1 / (2 * 50 * OMEGA * point.q_in))
    assert point.cext == approx(point.ct - point.cgs - 2 * point.cgd)
    assert point.cext >= 0
    assert point.ls == approx((50 - sum(point.losses.values())) * point.ct / point.gm)
    assert point.fingers == point.mirror_ratio * point.mirror_fingers
    assert point.mirror_ratio <= 20 and point.mirror_fingers >= 2
    assert point.gate_resistance <= 2.0


# DEVICE TABLE

def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="no device table"):
        lna_size.read_device_table(tmp_path / "device_table.csv")


def test_garbled_table_fails():
    with pytest.raises(SizingError, match=r":3: not a number"):
        lna_size.read_device_table(ROOT / "tests" / "cases" / "sizing_garbled_table.csv")


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, [KIT_ROWS[0], KIT_ROWS[1][:5]])
    with pytest.raises(SizingError, match=r":3: 5 fields"):
        lna_size.read_device_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "table.csv"
    header = ",".join(list(lna_size.TABLE_COLUMNS)[:-1])
    write_table(path, [row[:-1] for row in KIT_ROWS], header)
    with pytest.raises(SizingError, match="header lacks"):
        lna_size.read_device_table(path)


def test_falling_density_fails(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, [KIT_ROWS[1], KIT_ROWS[0]])
    with pytest.raises(SizingError, match="rising"):
        lna_size.read_device_table(path)


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, KIT_ROWS)
    table = lna_size.read_device_table(path)
    assert table["g3"][-1] == approx(-253.2)
    assert table["cgd"][0] == approx(4.468e-10)


def test_command_fails_on_missing_table(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "lna_size.py"), str(tmp_path / "none.csv")],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "no device table" in result.stderr


def test_command_prints_sizes(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, KIT_ROWS)
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "lna_size.py"), str(path)], capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    for equation in ["Ct = 1/(2 Rs w0 Q_in)", "Ls = (Rs - R_loss) Ct/gm", "R_g = R_sh W/(12 n^2 L)", "NF = 10 log10 F"]:
        assert equation in result.stdout


# DEVICE SWEEP POST-PROCESSING

def sweep_data(ac_capacitance=14e-15):
    vgs = np.round(np.arange(0.2, 1.0001, 2e-3), 6)
    gm = 3e-3 * vgs**2
    dc = {
        "v-sweep": vgs,
        "id": 1e-3 * vgs**3,
        "gm_op": gm,
        "cgs_op": np.full_like(vgs, 9e-15),
        "cgd_op": np.full_like(vgs, 5e-15),
        "sid": 4 * device_sweep.BOLTZMANN * device_sweep.TEMPERATURE * gm,
    }
    return dc, {"frequency": np.array([1e7]), "cgg_ac": np.array([ac_capacitance])}


def test_sweep_taylor_coefficients_of_a_cubic():
    table = device_sweep.device_table(*sweep_data())
    middle = np.argmin(abs(table["vgs_v"] - 0.6))
    assert table["g1_s_per_m"][middle] == approx(3e-3 * 0.36 / 10e-6, rel=1e-6)
    assert table["g3_a_per_v3_m"][middle] == approx(1e-3 / 10e-6, rel=1e-6)
    assert table["gm_over_id_per_v"][middle] == approx(3 / 0.6, rel=1e-6)
    assert table["ft_hz"][middle] == approx(3e-3 * 0.36 / (2 * math.pi * 14e-15), rel=1e-6)
    assert table["gamma_over_alpha"][middle] == approx(1.0)


def test_sweep_capacitance_check_fails():
    with pytest.raises(device_sweep.SweepError, match="differs from AC"):
        device_sweep.device_table(*sweep_data(ac_capacitance=20e-15))


def test_sweep_without_data_fails(tmp_path):
    with pytest.raises(device_sweep.SweepError, match="wrote no"):
        device_sweep.read_columns(tmp_path / "device_sweep_dc.dat")
    (tmp_path / "empty.dat").write_text(" v-sweep id\n")
    with pytest.raises(device_sweep.SweepError, match="no data"):
        device_sweep.read_columns(tmp_path / "empty.dat")


def test_sweep_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(device_sweep.SweepError, match="no ngspice set-up"):
        device_sweep.kit_folder()



# THE PIN AHEAD OF CB (review H5)

PIN_ROW = 40  # of the kit table resampled at 60 points, about 16 uA/um
LOSSLESS = replace(Inputs(), gate_inductor_q=1e12, source_inductor_q=1e12)


def pin_pair(inputs, added=100e-15, q_in=1.6):
    row = lna_size.resample(kit_table(), 60)[PIN_ROW]
    before = lna_size.design_point(q_in, row, DESIGN_NOISE, inputs)
    after = lna_size.design_point(q_in, row, DESIGN_NOISE,
                                  replace(inputs, pin_capacitance=inputs.pin_capacitance + added))
    return before, after


@pytest.mark.parametrize("inputs", [Inputs(), lna_size.MACRO, LOSSLESS])
def test_pin_capacitance_raises_lg_by_rs_squared_c(inputs):
    # Rs/(1 + jw C Rs) leaves a reactance of -w C Rs^2, which Lg takes up: 0.25 nH per 100 fF
    before, after = pin_pair(inputs)
    assert after.lg - before.lg == pytest.approx(0.25e-9, abs=0.03e-9)
    assert after.cext == approx(before.cext)  # not part of Ct


@pytest.mark.parametrize("inputs", [Inputs(), lna_size.MACRO])
def test_pin_capacitance_costs_under_a_thousandth_of_f(inputs):
    # the pin's own share, with lossless inductors: the source seen past it is still a
    # noiseless transform of 50 ohm
    before, after = pin_pair(replace(inputs, gate_inductor_q=1e12, source_inductor_q=1e12))
    assert 0 <= after.noise_factor - before.noise_factor < 0.001


def test_pin_capacitance_is_no_series_loss():
    # at Q = 10 the added 0.25 nH brings its own series loss into F, and only that scale:
    # counting 100 fF as series loss or as Ct would move F or Lg by far more
    before, after = pin_pair(Inputs())
    added_loss = OMEGA * (after.lg - before.lg) / 10 / 50
    assert after.noise_factor - before.noise_factor == pytest.approx(added_loss, rel=0.6)
    assert after.losses["CB"] == approx(before.losses["CB"])


def test_pin_diodes_are_a_shunt_conductance():
    c_d, r_s = 30e-15, 8.0
    y_pin = lna_size.pin_admittance(OMEGA, c_d, [(c_d, r_s)])
    assert y_pin.real == approx((OMEGA * c_d) ** 2 * r_s)
    assert y_pin.imag == approx(OMEGA * c_d)
    z_pin = lna_size.pin_source(50.0, y_pin)
    exact = 1 / (1 / 50.0 + 1 / (r_s + 1 / (1j * OMEGA * c_d)))
    assert abs(z_pin - exact) < 1e-3 * abs(exact)
    # its loss is a first stage ahead of the match, F_1 = 1 + G_pin Rs, not r_s/Rs in series
    row = lna_size.resample(kit_table(), 60)[PIN_ROW]
    point = lna_size.design_point(1.6, row, DESIGN_NOISE, replace(Inputs(), pin_capacitance=c_d,
                                                                 pin_diodes=((c_d, r_s),)))
    assert point.terms["pin"] == approx(y_pin.real * 50.0)
    assert point.terms["pin"] < 1e-3 < r_s / 50.0


def test_gate_pair_counts_in_ct():
    row = lna_size.resample(kit_table(), 60)[PIN_ROW]
    bare = lna_size.design_point(1.6, row, DESIGN_NOISE, Inputs())
    guarded = lna_size.design_point(1.6, row, DESIGN_NOISE, replace(Inputs(), gate_protection_capacitance=52e-15))
    assert guarded.ct == approx(bare.ct)
    assert guarded.cext == approx(bare.cext - 52e-15)
    assert guarded.lg == approx(bare.lg) and guarded.ls == approx(bare.ls)


def test_total_f_with_a_lossy_pin():
    # F = F_1 + (F_2 - 1) F_1 for a first stage of F_1 = 1 + G_pin Rs
    without, terms = noise_factor_with_tank(100.0)
    factor, pin_terms = lna_size.total_noise_factor(
        50.0, {"Lg": 10.0}, 60 + 120j, 1 / (30 + 110j), 1.1, 30.0, 58 + 120j, 20e3, 100.0, 10.0, pin_loss=0.01
    )
    assert factor == approx(1.01 + (without - 1) * 1.01)
    assert pin_terms["pin"] == approx(0.01)
