# The meas_* case files are ngspice 45 output: run "ngspice -b meas_cases.sp" and
# "ngspice -b meas_cubic.sp" in tests/cases (the decks say what each circuit is).
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
K_T0 = rfmeas.BOLTZMANN * 290.0


def write_wrdata(path, scale_name, scale, columns):
    names = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(fields)]
    Path(path).write_text("\n".join(lines) + "\n")


def jittered_time(start, stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * (stop - start) / step))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def run_post(argv, capsys):
    code = post.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# WRDATA READER

def test_reads_real_transient_case():
    table = rfmeas.read_wrdata(CASES / "meas_tran.txt")
    assert table.scale_name == "time"
    assert len(table.scale) == 59
    output = table.column("v(rf_out)")
    assert np.isrealobj(output)
    assert np.allclose(table.column("i(vs)"), -output / 50, atol=1e-12)
    assert np.array_equal(table.column("rf_out"), output)


def test_reads_complex_ac_case():
    table = rfmeas.read_wrdata(CASES / "meas_pad_s2p.txt")
    assert table.scale_name == "frequency"
    assert np.allclose(table.scale, [1e8, 1e9, 1e10])
    assert np.iscomplexobj(table.column("v1a"))
    assert np.allclose(table.column("v1a"), 0.5)
    assert np.allclose(table.column("v2a"), 0.25)


def test_reads_complex_pair_from_real_and_imaginary_columns(tmp_path):
    write_wrdata(tmp_path / "a.txt", "frequency", [1e9, 2e9],
                 {"v(out)": np.array([1 + 2j, -3 - 4j]), "noise": np.array([5.0, 6.0])})
    table = rfmeas.read_wrdata(tmp_path / "a.txt")
    assert np.allclose(table.column("v(out)"), [1 + 2j, -3 - 4j])
    assert np.allclose(table.column("noise"), [5, 6])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 1.0 2.0\n 2.0 3.0\n", "no header"),
    (" time v(a)\n 0 1\n 1\n", "unreadable"),
    (" time v(a)\n 0 1\n 1 x\n", "unreadable"),
    (" time v(a) v(b)\n 0 1\n 1 2\n", "header has 3"),
    (" time v(a)\n", "0 data rows"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "repeats"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        rfmeas.read_wrdata(tmp_path / "bad.txt")


def test_missing_file_column_and_nan_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        rfmeas.read_wrdata(tmp_path / "none.txt")
    table = rfmeas.read_wrdata(CASES / "meas_tran.txt")
    with pytest.raises(MeasurementError, match="no column 'v\\(test\\)'.*rf_out"):
        table.column("v(test)")
    (tmp_path / "nan.txt").write_text(" time v(a)\n 0 1\n 1 nan\n")
    with pytest.raises(MeasurementError, match="NaN"):
        rfmeas.read_wrdata(tmp_path / "nan.txt").column("v(a)")


def test_too_few_points_fail(tmp_path):
    (tmp_path / "short.txt").write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(MeasurementError, match="need at least 4"):
        rfmeas.read_wrdata(tmp_path / "short.txt", min_points=4)


# NOISE FIGURE

def test_series_pad_noise_figure():
    # source 50 (noiseless), series 50, load 50: H = 1/3, F = 1 + 5 = 6
    onoise = math.sqrt(4 * K_T0 * 50 * 5 / 9)
    assert rfmeas.noise_figure_db(onoise, 1 / 3) == pytest.approx(10 * math.log10(6), abs=1e-6)


def test_shunt_load_noise_figure_is_3_db():
    # source 50 (noiseless) into 50: H = 1/2, the load's noise is divided by 2
    onoise = math.sqrt(4 * K_T0 * 50 / 4)
    assert rfmeas.noise_figure_db(onoise, 0.5) == pytest.approx(3.0103, abs=1e-4)


def test_nf_command_on_ngspice_pad(tmp_path, capsys):
    shutil.copy(CASES / "meas_pad_noise.txt", tmp_path / "noise.txt")
    shutil.copy(CASES / "meas_pad_gain.txt", tmp_path / "gain.txt")
    code, figures, _ = run_post(["nf", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures == {"nf_db": pytest.approx(7.7815, abs=1e-3)}


def test_nf_interpolates_gain_and_refuses_uncovered_frequency(tmp_path, capsys):
    onoise = math.sqrt(4 * K_T0 * 50 / 4)
    write_wrdata(tmp_path / "noise.txt", "frequency", [F0], {"onoise_spectrum": [onoise]})
    write_wrdata(tmp_path / "gain.txt", "frequency", [2.4e9, 2.48e9],
                 {"v(rf_out)": np.array([0.4 + 0j, 0.6 + 0j])})
    code, figures, _ = run_post(["nf", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-4)

    write_wrdata(tmp_path / "gain.txt", "frequency", [2.0e9, 2.4e9],
                 {"v(rf_out)": np.array([0.5 + 0j, 0.5 + 0j])})
    code, figures, error = run_post(["nf", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "outside the data" in error


# STABILITY

def ports_from_s(s11, s21, s12, s22):
    return (s11 + 1) / 2, s21 / 2, s12 / 2, (s22 + 1) / 2


def test_s_from_ports_of_matched_pad():
    s11, s21, s12, s22 = rfmeas.s_from_ports(0.5, 0.25, 0.25, 0.5)
    assert np.allclose([s11, s21, s12, s22], [0, 0.5, 0.5, 0])
    assert rfmeas.mu_edwards_sinsky(s11, s21, s12, s22) == pytest.approx(4.0)


def test_unilateral_mu_is_inverse_of_output_reflection():
    s11, s21, s22 = 0.3 + 0.4j, 5 - 2j, 0.5 - 0.2j
    s = rfmeas.s_from_ports(*ports_from_s(s11, s21, 0, s22))
    assert rfmeas.mu_edwards_sinsky(*s) == pytest.approx(1 / abs(s22))


@pytest.mark.parametrize("reflections, least, where", [
    ([0.5, 0.8, 0.6], 1.25, 5e9),
    ([0.8, 0.5, 0.6], 1.25, 1e8),
])
def test_mu_minimum_in_either_order(reflections, least, where):
    frequency = np.array([1e8, 5e9, 1e10])
    s22 = np.array(reflections, dtype=complex)
    mu = rfmeas.mu_edwards_sinsky(0.2, 3.0, 0.0, s22)
    assert rfmeas.minimum_in_band(frequency, mu, 0.1e9, 10e9) == (pytest.approx(least), where)


def test_mu_band_not_covered_fails():
    with pytest.raises(MeasurementError, match="not covered"):
        rfmeas.minimum_in_band([1e8, 5e9], [2.0, 3.0], 0.1e9, 10e9)


def test_mu_command_on_ngspice_pad(tmp_path, capsys):
    shutil.copy(CASES / "meas_pad_s2p.txt", tmp_path / "s2p.txt")
    code, figures, _ = run_post(["mu", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures == {"mu_min": pytest.approx(4.0, rel=1e-6)}


# TONES AND IIP3

def test_tone_phasor_of_ngspice_sine():
    table = rfmeas.read_wrdata(CASES / "meas_tran.txt")
    phasor, = rfmeas.tone_phasors(table.scale, table.column("v(rf_out)"), [1e9], 0, 1e-9)
    assert phasor == pytest.approx(-1j / 3, abs=3e-4)


def two_tone_signal(time, fundamental, im3_low, im3_high):
    f1, f2 = 2.43e9, 2.45e9
    angle = 2 * np.pi * time
    return (0.9 + fundamental * np.cos(angle * f1) + fundamental * np.cos(angle * f2 + 0.3)
            + im3_low * np.cos(angle * (2 * f1 - f2) + 1.1)
            + im3_high * np.cos(angle * (2 * f2 - f1) - 0.7))


@pytest.mark.parametrize("low, high", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_iip3_from_uneven_sides(tmp_path, capsys, low, high):
    time = jittered_time(0, 150e-9, 1 / (45 * 2.47e9), seed=3)
    write_wrdata(tmp_path / "iip3.txt", "time", time,
                 {"v(rf_out)": two_tone_signal(time, 0.1, low, high)})
    code, figures, _ = run_post(["iip3", "--dir", str(tmp_path)], capsys)
    assert code == 0
    # worse side 2e-3 against 0.1: -33.98 dBc, IIP3 = -35 + 16.99
    assert figures["iip3_dbm"] == pytest.approx(-18.0103, abs=0.02)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(low / 0.1), abs=0.02)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(high / 0.1), abs=0.02)


def test_iip3_of_ngspice_cubic_amplifier(tmp_path, capsys):
    shutil.copy(CASES / "meas_cubic_tran.txt", tmp_path / "iip3.txt")
    code, figures, _ = run_post(["iip3", "--dir", str(tmp_path), "--f1", "2.4e9", "--f2", "2.5e9",
                                 "--window", "10e-9"], capsys)
    # y = a1 x + a3 x^3, x two tones of A: fundamental a1 A + 9/4 a3 A^3, IM3 3/4 a3 A^3
    amplitude = math.sqrt(2 * 50 * 10 ** (-3.5) * 1e-3)
    fundamental = 10 * amplitude - 4000 * 9 / 4 * amplitude ** 3
    im3 = 4000 * 3 / 4 * amplitude ** 3
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(-35 + 10 * math.log10(fundamental / im3), abs=0.02)


def test_iip3_window_longer_than_data_fails(tmp_path, capsys):
    time = jittered_time(0, 80e-9, 1 / (45 * 2.47e9), seed=4)
    write_wrdata(tmp_path / "iip3.txt", "time", time,
                 {"v(rf_out)": two_tone_signal(time, 0.1, 1e-3, 1e-3)})
    code, figures, error = run_post(["iip3", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "not covered" in error


def test_tone_window_of_partial_periods_fails():
    time = jittered_time(0, 20e-9, 5e-12, seed=5)
    with pytest.raises(MeasurementError, match="whole number"):
        rfmeas.tone_phasors(time, np.cos(2 * np.pi * F0 * time), [F0], 0, 10.1e-9)


def test_sparse_samples_fail():
    time = jittered_time(0, 25e-9, 1 / (5 * F0), seed=6)
    with pytest.raises(MeasurementError, match="points"):
        rfmeas.tone_phasors(time, np.cos(2 * np.pi * F0 * time), [F0], 0, 25e-9)


# TEST MODE

def test_inferred_gain_and_temperature_sign():
    assert rfmeas.inferred_gain_db(18.0, 0.1, 0.05) == pytest.approx(21.0103, abs=1e-4)
    hot_step = 0.05 * 300.15 / (105 + 273.15)
    assert rfmeas.inferred_gain_db(18.0, hot_step, 0.05, 105) == pytest.approx(18.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="not positive"):
        rfmeas.inferred_gain_db(18.0, -0.01, 0.05)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert rfmeas.window_mean(time, values, 0, 4) == pytest.approx((2.9 + 0.05) / 4)
    with pytest.raises(MeasurementError, match="not covered"):
        rfmeas.window_mean(time, values, 1, 5)


def write_testmode(folder, gain=10.0, step=0.05):
    time = np.unique(np.concatenate([jittered_time(0, 400e-9, 1e-9, seed=7),
                                     jittered_time(295e-9, 360e-9, 1 / (45 * F0), seed=8)]))
    tone = (time > 290e-9).astype(float)
    rf_in = 0.008 * tone * np.cos(2 * np.pi * F0 * time + 0.2)
    rf_out = 1.2 + gain * 0.008 * tone * np.cos(2 * np.pi * F0 * time - 2.0)
    test = np.where(time > 150e-9, 0.12, 0.1) + np.where(time > 300e-9, step, 0)
    write_wrdata(folder / "tm.txt", "time", time,
                 {"v(rf_in)": rf_in, "v(rf_out)": rf_out, "v(test)": test})


TESTMODE_WINDOWS = ["--off", "200e-9", "280e-9", "--on", "370e-9", "400e-9",
                    "--tone", "300e-9", "350e-9", "--emf-amplitude", "0.016"]


def test_testmode_gain_inference(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.1)
    calibration = tmp_path / "cal.json"
    calibration.write_text(json.dumps({"gain_tt_db": 18.0, "delta_v_tt": 0.05}))
    code, figures, _ = run_post(["testmode", "--dir", str(tmp_path), "--cal", str(calibration)]
                                + TESTMODE_WINDOWS, capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["vtest_off_v"] == pytest.approx(0.12, abs=1e-6)
    assert figures["vtest_on_v"] == pytest.approx(0.22, abs=1e-6)
    assert figures["gain_inferred_db"] == pytest.approx(21.0103, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(1.0103, abs=0.01)
    assert figures["pin_ratio_db"] == pytest.approx(0.0, abs=0.01)


def test_testmode_writes_calibration(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.05)
    calibration = tmp_path / "cal.json"
    code, figures, _ = run_post(["testmode", "--dir", str(tmp_path), "--write-cal",
                                 str(calibration)] + TESTMODE_WINDOWS, capsys)
    assert code == 0 and "gain_error_db" not in figures
    assert rfmeas.read_calibration(calibration) == (pytest.approx(20.0, abs=0.01),
                                                    pytest.approx(0.05, rel=1e-4))


def test_testmode_swapped_windows_fail(tmp_path, capsys):
    write_testmode(tmp_path)
    calibration = tmp_path / "cal.json"
    calibration.write_text(json.dumps({"gain_tt_db": 18.0, "delta_v_tt": 0.05}))
    windows = TESTMODE_WINDOWS.copy()
    windows[1:3], windows[4:6] = windows[4:6], windows[1:3]
    code, figures, error = run_post(["testmode", "--dir", str(tmp_path), "--cal",
                                     str(calibration)] + windows, capsys)
    assert code != 0 and "gain_error_db" not in figures
    assert "not positive" in error


def test_garbled_calibration_fails(tmp_path):
    (tmp_path / "cal.json").write_text(json.dumps({"gain_tt_db": 18.0}))
    with pytest.raises(MeasurementError, match="delta_v_tt"):
        rfmeas.read_calibration(tmp_path / "cal.json")


# WHOLE-CIRCUIT MODES

def write_whole(folder, plant=None):
    ns = 1e-9
    tone_regions = [(190 * ns, 240 * ns), (1140 * ns, 1185 * ns)]
    time = np.unique(np.concatenate(
        [jittered_time(0, 2000 * ns, 2 * ns, seed=11)]
        + [jittered_time(start, stop, 1 / (45 * F0), seed=12 + index)
           for index, (start, stop) in enumerate(tone_regions)]))
    tone = np.zeros_like(time)
    for start, stop in tone_regions:
        tone[(time > start) & (time < stop)] = 1.0

    step = {"det_delta": 0.015, "det_gain": 0.05 * 10 ** 0.4}.get(plant, 0.05)
    idle_vtest = 0.02 if plant == "normal_vtest" else 0.001
    idle_idet = 2e-6 if plant == "normal_idet" else 1e-8
    tau = 200 * ns if plant == "detref_settle" else 40 * ns
    rep_scale = 1.2 if plant == "rep_current" else 1.0
    rep_rise = 1400 * ns if plant == "sw_overlap" else 1450 * ns

    def between(start, stop):
        return ((time >= start * ns) & (time < stop * ns)).astype(float)

    test = (idle_vtest * between(0, 290) + 0.2 * between(900, 1130)
            + (0.2 + step) * between(1130, 1420) + 0.3 * between(1450, 2000))
    enabled = np.clip((time - 300 * ns) / ns, 0, 1) * (time < 1420 * ns)
    columns = {
        "v(rf_in)": 0.008 * tone * np.cos(2 * np.pi * F0 * time),
        "v(rf_out)": 1.2 + 0.08 * tone * np.cos(2 * np.pi * F0 * time + 2.5),
        "v(test)": test,
        "i_det": idle_idet + 25e-6 * enabled,
        "i_core": np.full_like(time, 3.3e-3),
        "i_test": rep_scale * 3.3e-3 / 20 * between(1450, 2000),
        "v(sw_det)": 1.2 * between(560, 1420),
        "v(sw_rep)": 1.2 * between(rep_rise / ns, 1900),
        "v(det_en)": 1.2 * enabled,
        "i_detref": 20e-6 * (1 - np.exp(-np.clip(time - 300 * ns, 0, None) / tau)),
    }
    write_wrdata(folder / "whole.txt", "time", time, columns)
    calibration = folder / "cal.json"
    calibration.write_text(json.dumps({"gain_tt_db": 20.0,
                                       "delta_v_tt": 0.015 if plant == "det_delta" else 0.05}))
    return ["whole", "--dir", str(folder), "--cal", str(calibration),
            "--normal", "200e-9", "225e-9", "--normal-idle", "100e-9", "180e-9",
            "--det-en-time", "290e-9", "--detref-final", "800e-9", "880e-9",
            "--det-off", "1000e-9", "1100e-9", "--det-on", "1200e-9", "1300e-9",
            "--det-tone", "1150e-9", "1175e-9", "--rep", "1500e-9", "1800e-9",
            "--n-rep", "20", "--temp", "27", "--vdd", "1.2"]


def test_whole_all_checks_pass(tmp_path, capsys):
    code, figures, error = run_post(write_whole(tmp_path), capsys)
    assert code == 0
    assert figures["mode_faults"] == 0
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["det_gain_error_db"] == pytest.approx(0.0, abs=0.01)
    assert "FAIL" not in error


@pytest.mark.parametrize("plant", ["normal_vtest", "normal_idet", "detref_settle", "det_delta",
                                   "det_gain", "rep_current", "sw_overlap"])
def test_whole_counts_one_planted_fault(tmp_path, capsys, plant):
    code, figures, error = run_post(write_whole(tmp_path, plant), capsys)
    assert code == 0
    assert figures["mode_faults"] == 1
    assert f"check {plant}:" in error and "failed: " + plant in error


def test_whole_without_temperature_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    argv = write_whole(tmp_path)
    del argv[argv.index("--temp"):argv.index("--temp") + 2]
    code, figures, error = run_post(argv, capsys)
    assert code != 0
    assert "SIGNOFF_TEMP" in error


def test_overlap_time_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    first = np.array([0.0, 1.2, 1.2, 0.0])
    second = np.array([0.0, 0.0, 1.2, 1.2])
    # first above 0.6 from 0.5 to 2.5, second from 1.5 onwards
    assert rfmeas.overlap_time(time, first, second, 0.6) == pytest.approx(1.0)
    assert rfmeas.overlap_time(time, first, np.zeros(4), 0.6) == 0


# COMMAND LINE

def test_run_folder_is_required(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, error = run_post(["mu"], capsys)
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in error


def test_run_folder_from_environment(tmp_path, capsys, monkeypatch):
    shutil.copy(CASES / "meas_pad_s2p.txt", tmp_path / "s2p.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run_post(["mu"], capsys)
    assert code == 0 and figures["mu_min"] == pytest.approx(4.0)


def test_missing_data_file_fails(tmp_path, capsys):
    code, figures, error = run_post(["iip3", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "iip3.txt: file not found" in error


# SUPPLY SETTLING

def exponential_supply(final, tau, start, stop=20e-6, seed=3):
    time = jittered_time(0.0, stop, 20e-9, seed)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, current


def test_settling_time_of_exponential():
    time, current = exponential_supply(3e-3, 0.5e-6, start=1e-6)
    seconds, final, settled = rfmeas.settling_time(time, current, 1e-6, (16e-6, 20e-6))
    assert settled
    assert final == pytest.approx(3e-3, rel=1e-6)
    # 2 % band: t = tau ln(50) after the start
    assert seconds == pytest.approx(0.5e-6 * math.log(50), abs=40e-9)


def test_settling_floor_lets_a_dead_supply_settle_at_zero():
    time = np.linspace(0, 20e-6, 2001)
    current = 3e-11 * np.ones_like(time)
    with pytest.raises(MeasurementError, match="band"):
        rfmeas.settling_time(time, np.zeros_like(time), 0.0, (16e-6, 20e-6))
    seconds, final, _ = rfmeas.settling_time(time, current, 2e-6, (16e-6, 20e-6), floor=1e-6)
    assert seconds == 0.0
    assert final == pytest.approx(3e-11)


def test_settling_reports_the_run_length_when_the_end_is_outside_the_band():
    time = np.linspace(0, 20e-6, 2001)
    current = 1e-3 + 1e-4 * (time > 19.99e-6)
    seconds, _, settled = rfmeas.settling_time(time, current, 2e-6, (10e-6, 19e-6))
    assert not settled
    assert seconds == pytest.approx(18e-6)


def test_startup_command_reports_a_run_that_never_settles(tmp_path, capsys):
    time, current = exponential_supply(3e-3, 0.5e-6, 0.0)
    write_wrdata(tmp_path / "startup_ramp.txt", "time", time, {"i_vdd": current})
    rising = 1e-3 * time / time[-1]
    write_wrdata(tmp_path / "startup_hold.txt", "time", time, {"i_vdd": rising})
    code, figures, error = run_post(["startup", "--dir", str(tmp_path), "--release", "2e-6",
                                     "--final", "16e-6", "20e-6"], capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(18.0, abs=1e-3)
    assert "not settled" in error


@pytest.mark.parametrize("ramp, hold", [((3.4e-3, 0.3e-6), (2.9e-3, 0.9e-6)),
                                        ((2.9e-3, 0.9e-6), (3.4e-3, 0.3e-6))])
def test_startup_command_reports_slower_settling_and_lower_current(tmp_path, capsys, ramp, hold):
    for name, (final, tau), start in (("startup_ramp.txt", ramp, 0.0),
                                      ("startup_hold.txt", hold, 2e-6)):
        time, current = exponential_supply(final, tau, start)
        write_wrdata(tmp_path / name, "time", time, {"i_vdd": current})
    code, figures, _ = run_post(["startup", "--dir", str(tmp_path), "--release", "2e-6",
                                 "--final", "16e-6", "20e-6"], capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.9 * math.log(50), abs=0.05)
    assert figures["idd_ma"] == pytest.approx(2.9, abs=1e-3)


def test_startup_command_fails_on_missing_run(tmp_path, capsys):
    time, current = exponential_supply(3e-3, 0.5e-6, 0.0)
    write_wrdata(tmp_path / "startup_ramp.txt", "time", time, {"i_vdd": current})
    code, _, error = run_post(["startup", "--dir", str(tmp_path), "--release", "2e-6",
                               "--final", "16e-6", "20e-6"], capsys)
    assert code != 0
    assert "startup_hold.txt" in error
