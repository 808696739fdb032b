# The meas_* case files are ngspice 45 output: run "ngspice -b meas_cases.sp" and
# "ngspice -b meas_cubic.sp" in tests/cases (the decks say what each circuit is).
import hashlib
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


def test_nf_low_gain_reads_its_own_files(tmp_path, capsys):
    # high gain: the pad's 7.78 dB; low gain: source into 50 ohm, 3.01 dB
    shutil.copy(CASES / "meas_pad_noise.txt", tmp_path / "noise.txt")
    shutil.copy(CASES / "meas_pad_gain.txt", tmp_path / "gain.txt")
    onoise = math.sqrt(4 * K_T0 * 50 / 4)
    write_wrdata(tmp_path / "noise_lo.txt", "frequency", [F0], {"onoise_spectrum": [onoise]})
    write_wrdata(tmp_path / "gain_lo.txt", "frequency", [F0], {"v(rf_out)": np.array([0.5 + 0j])})
    code, figures, _ = run_post(["nf", "--low-gain", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures == {"nf_db": pytest.approx(7.7815, abs=1e-3),
                       "nf_lo_db": pytest.approx(3.0103, abs=1e-4)}


def test_nf_low_gain_without_its_files_fails(tmp_path, capsys):
    shutil.copy(CASES / "meas_pad_noise.txt", tmp_path / "noise.txt")
    shutil.copy(CASES / "meas_pad_gain.txt", tmp_path / "gain.txt")
    code, figures, error = run_post(["nf", "--low-gain", "--dir", str(tmp_path)], capsys)
    assert code != 0 and "nf_lo_db" not in figures
    assert "noise_lo.txt: file not found" in error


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


def test_mu_low_gain_reads_its_own_file(tmp_path, capsys):
    shutil.copy(CASES / "meas_pad_s2p.txt", tmp_path / "s2p.txt")
    code, figures, error = run_post(["mu", "--low-gain", "--dir", str(tmp_path)], capsys)
    assert code != 0 and "s2p_lo.txt: file not found" in error
    shutil.copy(CASES / "meas_pad_s2p.txt", tmp_path / "s2p_lo.txt")
    code, figures, _ = run_post(["mu", "--low-gain", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures == {"mu_min": pytest.approx(4.0, rel=1e-6),
                       "mu_lo_min": pytest.approx(4.0, rel=1e-6)}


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


def write_source(folder, text="XLG N1 G ind_q10 l=9.7n\n"):
    """A file the calibration rests on, named by its absolute path."""
    source = folder / "lna.sp"
    source.write_text(text)
    return source


def write_calibration_file(folder, sources):
    calibration = folder / "cal.json"
    content = {"gain_tt_db": 18.0, "delta_v_tt": 0.05}
    if sources is not None:
        content["sources"] = {str(path): rfmeas.file_digest(path) for path in sources}
    calibration.write_text(json.dumps(content))
    return calibration


def test_testmode_gain_inference(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.1)
    calibration = write_calibration_file(tmp_path, [write_source(tmp_path)])
    code, figures, _ = run_post(["testmode", "--dir", str(tmp_path), "--cal", str(calibration)]
                                + TESTMODE_WINDOWS, capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["vtest_off_v"] == pytest.approx(0.12, abs=1e-6)
    assert figures["vtest_on_v"] == pytest.approx(0.22, abs=1e-6)
    assert figures["gain_inferred_db"] == pytest.approx(21.0103, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(1.0103, abs=0.01)
    assert figures["pin_ratio_db"] == pytest.approx(0.0, abs=0.01)


def test_testmode_calibration_without_digests_prints_no_error(tmp_path, capsys):
    # a pair that names no files can't be known to fit the design: the run's own figures
    # stand, the inference is left out, and the testmode rows fail for want of a value
    write_testmode(tmp_path, gain=10.0, step=0.1)
    calibration = write_calibration_file(tmp_path, None)
    code, figures, error = run_post(["testmode", "--dir", str(tmp_path), "--cal", str(calibration)]
                                    + TESTMODE_WINDOWS, capsys)
    assert code == 0
    assert "gain_error_db" not in figures and "gain_inferred_db" not in figures
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert "names no source files" in error and "gain_error_db not printed" in error


def test_testmode_calibration_goes_stale_when_a_source_changes(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.1)
    source = write_source(tmp_path)
    calibration = write_calibration_file(tmp_path, [source])
    write_source(tmp_path, "XLG N1 G ind_q10 l=9.3n\n")
    code, figures, error = run_post(["testmode", "--dir", str(tmp_path), "--cal", str(calibration)]
                                    + TESTMODE_WINDOWS, capsys)
    assert code == 0 and "gain_error_db" not in figures
    assert figures["delta_v"] == pytest.approx(0.1, abs=1e-6)
    assert "is stale" in error and str(source) in error
    # and a source that is gone is no pass either
    source.unlink()
    code, figures, error = run_post(["testmode", "--dir", str(tmp_path), "--cal", str(calibration)]
                                    + TESTMODE_WINDOWS, capsys)
    assert code == 0 and "gain_error_db" not in figures
    assert "source file not found" in error


def test_testmode_writes_calibration(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.05)
    calibration = tmp_path / "cal.json"
    source = write_source(tmp_path)
    provenance = ["--generated-by", "make calibrate", "--run", "tt, schematic, commit 0000000",
                  "--sources", str(source)]
    code, figures, _ = run_post(["testmode", "--dir", str(tmp_path), "--write-cal",
                                 str(calibration)] + TESTMODE_WINDOWS + provenance, capsys)
    assert code == 0 and "gain_error_db" not in figures
    assert rfmeas.read_calibration(calibration) == (pytest.approx(20.0, abs=0.01),
                                                    pytest.approx(0.05, rel=1e-4))
    content = json.loads(calibration.read_text())
    assert content["generated_by"] == "make calibrate"
    assert content["run"] == "tt, schematic, commit 0000000"
    assert content["sources"] == {str(source): hashlib.sha256(source.read_bytes()).hexdigest()}
    rfmeas.check_calibration_sources(calibration, tmp_path)
    write_source(tmp_path, "changed\n")
    with pytest.raises(MeasurementError, match="is stale"):
        rfmeas.check_calibration_sources(calibration, tmp_path)


def test_testmode_calibration_without_sources_is_not_written(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.05)
    calibration = tmp_path / "cal.json"
    code, _, error = run_post(["testmode", "--dir", str(tmp_path), "--write-cal", str(calibration),
                               "--generated-by", "make calibrate", "--run", "tt"]
                              + TESTMODE_WINDOWS, capsys)
    assert code != 0 and "--sources" in error
    assert not calibration.exists()


def test_testmode_calibration_without_provenance_fails(tmp_path, capsys):
    write_testmode(tmp_path, gain=10.0, step=0.05)
    calibration = tmp_path / "cal.json"
    code, _, error = run_post(["testmode", "--dir", str(tmp_path), "--write-cal",
                               str(calibration), "--run", "tt"] + TESTMODE_WINDOWS, capsys)
    assert code != 0 and "--generated-by" in error
    assert not calibration.exists()


def test_testmode_swapped_windows_fail(tmp_path, capsys):
    write_testmode(tmp_path)
    calibration = write_calibration_file(tmp_path, [write_source(tmp_path)])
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

# The timeline that benches/whole.sp writes (ns). After the first gain window comes a
# power-down cycle in normal mode; the test modes follow it SHIFT later than they did
# without it (a whole number of 31.25 ns clock periods and of the 30 ns "period" of the
# partial-periods case). After the exit's gain window GAIN falls on the input grid, with
# low-gain bursts at + 0.1 us and + 0.2 us, and EN falls in replica mode, entered again,
# LATE_SHIFT (seven clock periods) later than it did without the gain step.
SHIFT = 3750.0
LATE_SHIFT = 218.75
EARLY = {"clock": (31.25, 24), "base": (55.25, 117.75), "normal_tone": (124.75, 149.75),
         "pd_en_fall": (152,), "pd_clock_stopped": (187.5, 1156.25), "pd_off": (652, 1152),
         "pd_en_rise": (1214.75,), "wake_tone": (3214.75, 3239.75)}
TEST_MODES = {"test_en_rise": (152,), "det_off": (680.25, 742.75), "det_on": (944.75, 969.75),
              "sel_rise": (995.75,), "rep": (1211.5, 1274), "test_en_fall": (1277,),
              "exit": (1492.75, 1555.25), "exit_tone": (1562.25, 1587.25)}
GAIN_FALL = 5339.5
LOW_BURSTS = (GAIN_FALL + 100, GAIN_FALL + 200)
LOW_LENGTH = 25 / 2.44
GAIN_STEP = {"gain_fall": (GAIN_FALL,), "low_bursts": LOW_BURSTS,
             "low_burst_length": (LOW_LENGTH,), "gain_window_length": (25.0,)}
LATE = {name: tuple(value + LATE_SHIFT for value in values) for name, values in
        {"tm_test_en_rise": (5339.5,), "tm_armed": (5680.25, 5714.5), "tm_en_fall": (5714.5,),
         "tm_clock_stop": (5750,), "tm_switches": (5719.5, 6717.5),
         "tm_off": (6214.5, 6714.5)}.items()}
WHOLE_TIMELINE = {**EARLY, **{name: tuple(value + SHIFT for value in values)
                              for name, values in TEST_MODES.items()}, **GAIN_STEP, **LATE}
END_NS = 6717.5 + LATE_SHIFT
# the low-gain bursts reach full amplitude 2 ns before their windows
TONES_NS = [(119.75, 149.75), (3209.75, 3239.75), (744.75 + SHIFT, 969.75 + SHIFT),
            (1557.25 + SHIFT, 1587.25 + SHIFT),
            *((start - 2, start + LOW_LENGTH + 0.5) for start in LOW_BURSTS)]
HIGH_DB = 20.0
LOW_STEP_DB = 12.0
# the clock runs edges 0 to 5 and 37 to 190, and stands low while EN is low in normal
# mode and after EN falls in test mode
EDGE_NS = 0.5 + 31.25 * np.concatenate((np.arange(6), np.arange(37, 191)))
DET_EN_NS = (219.25 + SHIFT, 1406.75 + SHIFT)
SW_DET_NS = (469.25 + SHIFT, 1063.0 + SHIFT)
SW_REP_NS = (1125.5 + SHIFT, 1344.25 + SHIFT)
# replica mode entered again: the enables two edges after the sample, SW_REP eight later;
# all three fall 1 ns after EN
TM_DET_EN_NS = (5406.75 + LATE_SHIFT, 5715.5 + LATE_SHIFT)
TM_SW_REP_NS = (5656.75 + LATE_SHIFT, 5715.5 + LATE_SHIFT)
# EN low: normal mode's off span and the test-mode one to the end
OFF_NS = [(153.0, 1215.75), (5715.5 + LATE_SHIFT, END_NS + 1)]
DET_TAU_NS = 40.0
I_CORE = 3.2e-3
REP_DRAW = 8  # the replica's fingers of M1, whose current also leaves through Ls
I_DET = 80e-6
I_OFF = 0.1e-6


def ramp(time_ns, start, stop, high=1.2):
    """0 to high over 1 ns from start, back to 0 over 1 ns from stop."""
    return high * (np.clip(time_ns - start, 0, 1) - np.clip(time_ns - stop, 0, 1))


def write_whole(folder, plant=None, temperature=27, step=0.05, delta_v_tt=0.05, timeline=None,
                process="tt", i_off=I_OFF):
    """A whole run of known answers: 20 dB of gain, 12 dB less after GAIN falls, an 80 uA
    detector that settles with tau = 40 ns after DET_EN, a replica of I_M1/60, 1 mA logic
    spikes at every clock edge, and 0.1 uA of supply current while EN is low."""
    tone_grid = [jittered_time(start * 1e-9, stop * 1e-9, 1 / (45 * F0), seed=12 + index) * 1e9
                 for index, (start, stop) in enumerate(TONES_NS)]
    corners = [EDGE_NS, EDGE_NS + 0.3, EDGE_NS + 0.6]
    events = [np.array(edges) + offset
              for edges in (DET_EN_NS, SW_DET_NS, SW_REP_NS, TM_DET_EN_NS, TM_SW_REP_NS)
              for offset in (0, 1)]
    time_ns = np.unique(np.concatenate([jittered_time(0, (END_NS + 2) * 1e-9, 1e-9, seed=11) * 1e9]
                                       + tone_grid + corners + events))
    time_ns = time_ns[time_ns <= END_NS + 2]
    tone = np.zeros_like(time_ns)
    for start, stop in TONES_NS:
        tone[(time_ns >= start) & (time_ns <= stop)] = 1.0
    phase = 2 * np.pi * F0 * time_ns * 1e-9

    def between(start, stop):
        return ((time_ns >= start) & (time_ns < stop)).astype(float)

    exit_scale = 10 ** (0.6 / 20) if plant == "exit_gain" else 1.0
    wake_scale = 10 ** (-0.6 / 20) if plant == "wake_gain" else 1.0
    out_amplitude = 0.08 * (1 + (wake_scale - 1) * between(3000, 3500)
                            + (exit_scale - 1) * between(1500 + SHIFT, 1600 + SHIFT))
    # low gain from GAIN's fall: 12 dB under, 15 dB with low_step planted; the early burst
    # 0.7 dB over the later one with low_settle planted
    low_db = -15.0 if plant == "low_step" else -LOW_STEP_DB
    early_db = low_db + (0.7 if plant == "low_settle" else 0.0)
    out_amplitude *= (1 + (10 ** (early_db / 20) - 1) * between(GAIN_FALL, LOW_BURSTS[1] - 20)
                      + (10 ** (low_db / 20) - 1) * between(LOW_BURSTS[1] - 20, END_NS + 2))
    det_en = ramp(time_ns, *DET_EN_NS)
    rise = DET_EN_NS[0] + 0.5
    tau = 200.0 if plant == "detref_settle" else DET_TAU_NS
    detector = I_DET * (1 - np.exp(-np.clip(time_ns - rise, 0, None) / tau)) * (det_en > 0.6)
    det_en += ramp(time_ns, *TM_DET_EN_NS)
    detector += (2e-6 if plant == "exit_idet" else 0.2e-6) * between(1450 + SHIFT, 1601 + SHIFT)
    detector += I_DET * between(TM_DET_EN_NS[0] + 1, TM_DET_EN_NS[1])
    tm_rep_off = 5900.0 + LATE_SHIFT if plant == "en_fall_switches" else TM_SW_REP_NS[1]
    tm_replica = (0 if plant == "en_fall_armed" else I_CORE / 60) * between(TM_SW_REP_NS[0],
                                                                          TM_SW_REP_NS[1])
    replica = I_CORE / 60 * between(SW_DET_NS[1], DET_EN_NS[1]) + tm_replica
    spikes = 1e-3 * np.interp(time_ns, np.column_stack(corners).ravel(),
                              np.tile([0.0, 1.0, 0.0], len(EDGE_NS)))
    rep_scale = 1.2 if plant == "rep_current" else 1.0
    sw_rep_on = 1050.0 + SHIFT if plant == "sw_overlap" else SW_REP_NS[0]
    sw_rep_off = 1520.0 + SHIFT if plant == "exit_switches" else SW_REP_NS[1]
    sw_rep = ramp(time_ns, sw_rep_on, sw_rep_off)
    if plant != "en_fall_armed":
        sw_rep += ramp(time_ns, TM_SW_REP_NS[0], tm_rep_off)
    test = ((0.02 if plant == "normal_vtest" else 0.001) * between(0, 152)
            + (0.02 if plant == "pd_vtest" else 0.001) * between(*OFF_NS[0])
            + 0.001 * between(OFF_NS[0][1], 300 + SHIFT)
            + 0.2 * between(SW_DET_NS[0], 744.75 + SHIFT)
            + (0.2 + step) * between(744.75 + SHIFT, 1094.25 + SHIFT)
            + 0.3 * between(1094.25 + SHIFT, END_NS + 1))
    i_vdd = I_CORE + 0.3e-3 + detector + spikes + (REP_DRAW + 1) * replica
    i_ls = I_CORE + REP_DRAW * replica
    i_test = (-rep_scale * I_CORE / 60 * between(*SW_REP_NS) - tm_replica
              + (0.2e-6 if plant == "exit_itest" else 2e-9) * between(1450 + SHIFT, 1601 + SHIFT)
              + (0.2e-6 if plant == "en_fall_itest" else 2e-9) * between(OFF_NS[1][0],
                                                                         OFF_NS[1][1]))
    # EN low: the supply current is the off current, all of it outside the core; a planted
    # supply fault is a core that stays on (so the current less the core's is unchanged),
    # a planted detector or replica fault is current outside the core
    for index, (start, stop) in enumerate(OFF_NS):
        off = between(start, stop) > 0
        supply_plant = plant == ("pd_supply", "en_fall_supply")[index]
        i_vdd[off] = 2e-6 if supply_plant else i_off
        i_ls[off] = 2e-6 - i_off if supply_plant else 0.0
        if index == 1 and plant == "en_fall_irest":
            i_vdd[off], i_ls[off] = 0.6e-6, -0.9e-6
    columns = {
        "v(rf_in)": 0.008 * tone * np.cos(phase),
        "v(rf_out)": 1.2 + out_amplitude * tone * np.cos(phase + 2.5),
        "v(test)": test,
        # in replica mode the supply feeds the replica (back through Ls) and its mirrored output
        "i_vdd": i_vdd,
        "i_ls": i_ls,
        "i_test": i_test,
        "sw_det": ramp(time_ns, *SW_DET_NS),
        "sw_rep": sw_rep,
        "det_en": det_en,
    }
    write_wrdata(folder / "whole.txt", "time", time_ns * 1e-9, columns)
    lines = [" ".join([name] + [f"{value:g}" for value in values])
             for name, values in (timeline or WHOLE_TIMELINE).items()]
    (folder / "whole_windows.txt").write_text("\n".join(lines) + "\n")
    source = write_source(folder)
    calibration = folder / "cal.json"
    calibration.write_text(json.dumps({"gain_tt_db": 20.0, "delta_v_tt": delta_v_tt,
                                       "sources": {str(source): rfmeas.file_digest(source)}}))
    return ["whole", "--dir", str(folder), "--cal", str(calibration), "--n-rep", "60",
            "--rep-draw", str(REP_DRAW), "--temp", str(temperature), "--vdd", "1.2",
            "--process", process]


def test_whole_all_checks_pass(tmp_path, capsys):
    code, figures, error = run_post(write_whole(tmp_path), capsys)
    assert code == 0, error
    assert figures["mode_faults"] == 0
    assert "FAIL" not in error
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["exit_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["det_gain_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["det_delta_mv"] == pytest.approx(50.0, abs=1e-3)
    # the logic's spikes cancel over whole clock periods
    assert figures["det_current_ua"] == pytest.approx(80.0, abs=0.01)
    assert figures["exit_idet_ua"] == pytest.approx(0.2, abs=0.01)
    # DET_EN crosses VDD/2 at 219.75 ns + SHIFT; the period before 469.75 ns + SHIFT is
    # 430.25 to 461.5 ns + SHIFT
    assert figures["det_en_rise_ns"] == pytest.approx(219.75 + SHIFT, abs=1e-3)
    assert figures["detref_settle_pct"] == pytest.approx(
        -100 * detector_shortfall(430.25 + SHIFT, 461.5 + SHIFT), abs=1e-3)
    # I_Ls holds the replica's eight fingers: I_M1/60 = I_Ls/68
    assert figures["rep_expected_ua"] == pytest.approx(I_CORE / 60 * 1e6, rel=1e-6)
    assert figures["rep_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["exit_itest_na"] == pytest.approx(2.0, abs=1e-3)
    # power-down in normal mode and the wake burst
    assert figures["pd_supply_ua"] == pytest.approx(0.1, abs=1e-6)
    assert figures["pd_vtest_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["wake_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["wake_gain_error_db"] == pytest.approx(0.0, abs=0.01)
    # EN falling in replica mode: the current less the core's is the off window's 0.1 uA
    assert figures["en_fall_armed_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["en_fall_switch_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["en_fall_itest_na"] == pytest.approx(2.0, abs=1e-3)
    assert figures["en_fall_irest_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["en_fall_supply_ua"] == pytest.approx(0.1, abs=1e-6)
    # the gain step: both low-gain bursts 12 dB under the first normal window
    assert figures["low_gain_early_db"] == pytest.approx(HIGH_DB - LOW_STEP_DB, abs=0.01)
    assert figures["low_gain_db"] == pytest.approx(HIGH_DB - LOW_STEP_DB, abs=0.01)
    assert figures["low_step_db"] == pytest.approx(LOW_STEP_DB, abs=0.01)
    assert figures["low_settle_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("plant", ["normal_vtest", "pd_supply", "pd_vtest", "wake_gain",
                                   "detref_settle", "det_delta", "det_gain",
                                   "rep_current", "sw_overlap", "exit_itest", "exit_switches",
                                   "exit_idet", "exit_gain", "en_fall_armed", "en_fall_switches",
                                   "en_fall_itest", "en_fall_irest", "en_fall_supply",
                                   "low_step", "low_settle"])
def test_whole_counts_one_planted_fault(tmp_path, capsys, plant):
    options = {"det_delta": {"step": 0.015, "delta_v_tt": 0.015},
               "det_gain": {"step": 0.05 * 10 ** 0.4}}.get(plant, {})
    code, figures, error = run_post(write_whole(tmp_path, plant, **options), capsys)
    assert code == 0
    assert figures["mode_faults"] == 1
    assert f"check {plant}:" in error and "failed: " + plant in error


def test_whole_replica_draw_through_ls(tmp_path, capsys):
    # The same run read as if the replica drew one finger's current through Ls:
    # I_Ls/61 is 68/61 of I_M1/60, so I_TEST reads 10.3 % low and the check fails
    argv = write_whole(tmp_path)
    argv[argv.index("--rep-draw") + 1] = "1"
    code, figures, error = run_post(argv, capsys)
    assert code == 0
    assert figures["rep_expected_ua"] == pytest.approx(I_CORE / 60 * 68 / 61 * 1e6, rel=1e-6)
    assert figures["rep_error_pct"] == pytest.approx(100 * (61 / 68 - 1), abs=1e-3)
    assert figures["mode_faults"] == 1 and "failed: rep_current" in error


def test_whole_rejects_a_negative_replica_draw(tmp_path, capsys):
    argv = write_whole(tmp_path)
    argv[argv.index("--rep-draw") + 1] = "-1"
    code, figures, error = run_post(argv, capsys)
    assert code != 0 and "--rep-draw" in error


def test_whole_judges_the_temperature_corrected_step(tmp_path, capsys):
    # 17 mV at 105 C is 21.42 mV at 27 C's scale: it passes hot and fails at 27 C
    corrected = 17 * (105 + 273.15) / 300.15
    argv = write_whole(tmp_path, temperature=105, step=0.017, delta_v_tt=corrected * 1e-3)
    code, figures, error = run_post(argv, capsys)
    assert code == 0 and figures["mode_faults"] == 0, error
    assert figures["det_delta_mv"] == pytest.approx(17.0, abs=1e-3)
    assert figures["det_delta_corr_mv"] == pytest.approx(corrected, abs=1e-3)
    assert figures["det_gain_error_db"] == pytest.approx(0.0, abs=0.01)
    code, figures, error = run_post(write_whole(tmp_path, temperature=27, step=0.017,
                                                delta_v_tt=corrected * 1e-3), capsys)
    assert figures["mode_faults"] == 1 and "failed: det_delta" in error


def detector_shortfall(start, stop):
    rise = DET_EN_NS[0] + 0.5
    return DET_TAU_NS / (stop - start) * (np.exp(-(start - rise) / DET_TAU_NS)
                                          - np.exp(-(stop - rise) / DET_TAU_NS))


def test_whole_warm_up_window_of_partial_periods_reads_the_spikes(tmp_path, capsys):
    # A 30 ns "period" ends at 444 ns + SHIFT and holds one 0.3 pC spike in 30 ns: 10 uA
    # of logic current against the 9.6 uA that whole periods give.
    timeline = dict(WHOLE_TIMELINE, clock=(30.0, 24))
    code, figures, _ = run_post(write_whole(tmp_path, timeline=timeline), capsys)
    settled = I_DET * (1 - detector_shortfall(414 + SHIFT, 444 + SHIFT)) + (10e-6 - 9.6e-6)
    assert code == 0
    assert figures["detref_settle_pct"] == pytest.approx(100 * (settled / I_DET - 1), abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1], "no entry for tm_off"),
    (lambda lines: lines + ["rep 1 2"], "'rep' repeats"),
    (lambda lines: lines + ["tone 1 2"], "unknown entry 'tone'"),
    (lambda lines: [line.replace("rep 4961.5 5024", "rep 4961.5") for line in lines],
     "'rep' has 1 values"),
    (lambda lines: [line.replace("4961.5", "49x1") for line in lines], "unreadable line"),
])
def test_whole_garbled_timeline_fails(tmp_path, capsys, damage, message):
    argv = write_whole(tmp_path)
    path = tmp_path / "whole_windows.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    code, figures, error = run_post(argv, capsys)
    assert code != 0 and not figures
    assert message in error


@pytest.mark.parametrize("change, message", [
    # the burst 0.1 us past the wake-up row's 2 us
    ({"wake_tone": (3314.75, 3339.75)}, "past the 2 us limit"),
    # the clock restarted inside the off window
    ({"pd_clock_stopped": (187.5, 900)}, "the power-down timeline"),
    # the clock still running when the test-mode off window starts
    ({"tm_clock_stop": (6300 + LATE_SHIFT,)}, "the test-mode power-down timeline"),
    # the second low-gain burst 5 ns past the gain_settle row's 0.2 us
    ({"low_bursts": (LOW_BURSTS[0], GAIN_FALL + 205)}, "past the 0.2 us limit"),
    # GAIN falling inside the exit's gain window
    ({"gain_fall": (5330.0,)}, "the gain-step timeline"),
    # the second burst running into TEST_EN's second rise
    ({"tm_test_en_rise": (LOW_BURSTS[1] + 5,)}, "the gain-step timeline"),
    # the exit's gain window 7 ns shorter than the bench's gain window
    ({"exit_tone": (1562.25 + SHIFT, 1580.25 + SHIFT)}, "not the gain window's 25 ns"),
])
def test_whole_power_down_timeline_out_of_order_fails(tmp_path, capsys, change, message):
    code, figures, error = run_post(write_whole(tmp_path, timeline={**WHOLE_TIMELINE, **change}),
                                    capsys)
    assert code != 0 and not figures
    assert message in error


def test_whole_missing_timeline_or_column_fails(tmp_path, capsys):
    argv = write_whole(tmp_path)
    (tmp_path / "whole_windows.txt").unlink()
    code, figures, error = run_post(argv, capsys)
    assert code != 0 and "whole_windows.txt: file not found" in error
    argv = write_whole(tmp_path)
    table = rfmeas.read_wrdata(tmp_path / "whole.txt")
    columns = {name: table.columns[name] for name in table.names() if name != "i_ls"}
    write_wrdata(tmp_path / "whole.txt", "time", table.scale, columns)
    code, figures, error = run_post(argv, capsys)
    assert code != 0 and "no column 'i_ls'" in error


def test_whole_without_the_force_fails(tmp_path, capsys):
    argv = write_whole(tmp_path)
    code, figures, error = run_post(argv + ["--force-v", "0.25"], capsys)
    assert code != 0 and "force" in error


@pytest.mark.parametrize("option, variable", [("--temp", "SIGNOFF_TEMP"),
                                              ("--process", "SIGNOFF_PROCESS")])
def test_whole_without_corner_condition_fails(tmp_path, capsys, monkeypatch, option, variable):
    monkeypatch.delenv(variable, raising=False)
    argv = write_whole(tmp_path)
    del argv[argv.index(option):argv.index(option) + 2]
    code, figures, error = run_post(argv, capsys)
    assert code != 0
    assert variable in error


@pytest.mark.parametrize("process, temperature, faults", [
    ("ff", 105, 0), ("ff", 27, 2), ("ss", 105, 2), ("tt", 105, 2)])
def test_whole_fast_hot_off_budget(tmp_path, capsys, process, temperature, faults):
    # 4 uA while off: within the 10 uA budget at ff from 105 C, over the 1 uA row elsewhere;
    # the detector's step is scaled so that only the two supply checks can fail
    step = 0.05 * (temperature + 273.15) / 300.15
    argv = write_whole(tmp_path, temperature=temperature, process=process, i_off=4e-6,
                       step=step, delta_v_tt=0.05)
    code, figures, error = run_post(argv + ["--off-limit-fast-hot-ua", "10"], capsys)
    assert code == 0, error
    assert figures["pd_supply_ua"] == pytest.approx(4.0, abs=1e-6)
    assert figures["mode_faults"] == faults, error
    if faults:
        assert "failed: pd_supply, en_fall_supply" in error
    # without the budget, the row's 1 uA holds at every corner
    code, figures, error = run_post(argv, capsys)
    assert figures["mode_faults"] == 2


def test_quiet_point_and_window_extremes():
    assert rfmeas.quiet_point_before(469.75e-9, 31.25e-9, 24e-9) == pytest.approx(461.5e-9)
    assert rfmeas.quiet_point_before(461.5e-9, 31.25e-9, 24e-9) == pytest.approx(461.5e-9)
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 4.0, -2.0, 0.0])
    assert rfmeas.window_extremes(time, values, 0.5, 1.5) == (pytest.approx(1.0), 4.0)
    assert rfmeas.window_extremes(time, values, 0.25, 0.75) == (pytest.approx(1.0),
                                                                pytest.approx(3.0))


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


def test_whole_stale_calibration_is_a_mode_fault(tmp_path, capsys):
    # the detector's inferred gain rests on the calibration's files (review H4): one changed
    # since the pair was made leaves det_gain failed, counted in mode_faults
    argv = write_whole(tmp_path)
    (tmp_path / "lna.sp").write_text("changed\n")
    code, figures, error = run_post(argv, capsys)
    assert code == 0
    assert figures["mode_faults"] == 1
    assert "det_gain_inferred_db" not in figures
