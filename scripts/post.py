#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import rfmeas
from rfmeas import MeasurementError

PROJECT_ROOT = Path(__file__).resolve().parents[1]


def figure(name, value, decimals=4):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    # Rounding keeps a near-zero error from printing as 1e-06, which reads as a unit slip.
    print(f"{name} = {round(value, decimals) + 0.0:.10g}")


def note(text):
    print(text, file=sys.stderr)


def run_folder(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} not found")
    return folder


def project_path(name):
    path = Path(name)
    return path if path.is_absolute() else PROJECT_ROOT / path


def from_environment(value, variable, what):
    if value is not None:
        return value
    text = os.environ.get(variable)
    if text is None:
        raise MeasurementError(f"no {what}: give it or set {variable}")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{variable} = '{text}' is not a number") from None


def transient(folder, name, columns):
    table = rfmeas.read_wrdata(folder / name, min_points=4)
    if table.scale_name != "time":
        raise MeasurementError(f"{table.path}: scale is '{table.scale_name}', expected time")
    return table.scale, [table.column(column) for column in columns]


def real_column(values, name):
    if values.dtype.kind == "c":
        raise MeasurementError(f"column '{name}' is complex, expected a transient waveform")
    return values


# SUBCOMMANDS

def measure_nf(arguments, folder):
    noise = rfmeas.read_wrdata(folder / "noise.txt")
    gain = rfmeas.read_wrdata(folder / "gain.txt")
    onoise = rfmeas.value_at(noise.scale, noise.column("onoise_spectrum"), arguments.f0,
                             "noise.txt frequency")
    response = rfmeas.value_at(gain.scale, gain.column("v(rf_out)"), arguments.f0,
                               "gain.txt frequency")
    figure("nf_db", rfmeas.noise_figure_db(abs(onoise), abs(response), arguments.rs))


def measure_mu(arguments, folder):
    table = rfmeas.read_wrdata(folder / "s2p.txt", min_points=2)
    ports = [table.column(name) for name in ("v1a", "v2a", "v1b", "v2b")]
    mu = rfmeas.mu_edwards_sinsky(*rfmeas.s_from_ports(*ports))
    least, frequency = rfmeas.minimum_in_band(table.scale, mu, arguments.fmin, arguments.fmax)
    note(f"mu_min at {frequency / 1e9:.4g} GHz")
    figure("mu_min", least)


def measure_iip3(arguments, folder):
    time, (output,) = transient(folder, "iip3.txt", ["v(rf_out)"])
    real_column(output, "v(rf_out)")
    f1, f2 = arguments.f1, arguments.f2
    stop = time[-1]
    start = stop - arguments.window
    phasors = rfmeas.tone_phasors(time, output, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], start, stop)
    iip3, low_dbc, high_dbc = rfmeas.iip3_dbm(arguments.pin_dbm, *phasors)
    figure("iip3_dbm", iip3)
    figure("im3_low_dbc", low_dbc)
    figure("im3_high_dbc", high_dbc)


def detector_readings(time, vtest, off, on):
    v_off = rfmeas.window_mean(time, vtest, *off, what="tone-off window")
    v_on = rfmeas.window_mean(time, vtest, *on, what="tone-on window")
    return v_off, v_on, v_on - v_off


def measure_testmode(arguments, folder):
    names = ["v(rf_in)", "v(rf_out)", "v(test)"]
    time, columns = transient(folder, "tm.txt", names)
    vin, vout, vtest = (real_column(values, name) for values, name in zip(columns, names))
    v_off, v_on, delta_v = detector_readings(time, vtest, arguments.off, arguments.on)
    gain = rfmeas.voltage_gain_db(time, vin, vout, arguments.f0, *arguments.tone)
    pin, = rfmeas.tone_phasors(time, vin, [arguments.f0], *arguments.tone)
    if not arguments.emf_amplitude > 0:
        raise MeasurementError("--emf-amplitude must be positive")

    if arguments.write_cal:
        if not delta_v > 0:
            raise MeasurementError(f"detector step dV = {delta_v:g} V is not positive")
        path = project_path(arguments.write_cal)
        rfmeas.write_calibration(path, gain, delta_v)
        note(f"wrote {path}")
    else:
        gain_tt, delta_v_tt = rfmeas.read_calibration(project_path(arguments.cal))
        inferred = rfmeas.inferred_gain_db(gain_tt, delta_v, delta_v_tt, arguments.temp_correct)
        figure("gain_error_db", abs(inferred - gain))
        figure("gain_inferred_db", inferred)
    figure("gain_db", gain)
    figure("vtest_off_v", v_off, decimals=6)
    figure("vtest_on_v", v_on, decimals=6)
    figure("delta_v", delta_v, decimals=6)
    figure("pin_ratio_db", 20 * math.log10(abs(pin) / (arguments.emf_amplitude / 2)))



def measure_startup(arguments, folder):
    settle = []
    current = []
    for name, start in (("startup_ramp.txt", arguments.ramp_start),
                        ("startup_hold.txt", arguments.release)):
        time, (supply,) = transient(folder, name, ["i_vdd"])
        supply = real_column(supply, "i_vdd")
        seconds, final, settled = rfmeas.settling_time(time, supply, start, arguments.final,
                                                       floor=arguments.floor_ua * 1e-6)
        if settled:
            note(f"{name}: settled {seconds * 1e6:.4g} us after {start:g} s, {final * 1e3:.4g} mA")
        else:
            note(f"{name}: not settled by the end of the run, {seconds * 1e6:.4g} us after "
                 f"{start:g} s; that time is reported")
        settle.append(seconds)
        current.append(final)
    figure("settle_us", max(settle) * 1e6)
    figure("idd_ma", min(current) * 1e3)

WHOLE_COLUMNS = ["v(rf_in)", "v(rf_out)", "v(test)", "i_det", "i_core", "i_test",
                 "v(sw_det)", "v(sw_rep)", "v(det_en)", "i_detref"]


def measure_whole(arguments, folder):
    time, columns = transient(folder, "whole.txt", WHOLE_COLUMNS)
    wave = {name: real_column(values, name) for name, values in zip(WHOLE_COLUMNS, columns)}
    temperature = from_environment(arguments.temp, "SIGNOFF_TEMP", "temperature (--temp)")
    vdd = from_environment(arguments.vdd, "SIGNOFF_VDD", "supply (--vdd)")
    gain_tt, delta_v_tt = rfmeas.read_calibration(project_path(arguments.cal))
    if not arguments.n_rep > 0:
        raise MeasurementError("--n-rep must be positive")
    failures = []

    def check(name, passed, text):
        note(f"check {name}: {text} {'OK' if passed else 'FAIL'}")
        if not passed:
            failures.append(name)

    gain = rfmeas.voltage_gain_db(time, wave["v(rf_in)"], wave["v(rf_out)"], arguments.f0,
                                  *arguments.normal)
    figure("gain_db", gain)

    # normal mode, no tone
    vtest = rfmeas.window_mean(time, wave["v(test)"], *arguments.normal_idle,
                               what="normal-idle window")
    figure("normal_vtest_mv", vtest * 1e3)
    check("normal_vtest", abs(vtest) < 10e-3, f"|V(TEST)| = {abs(vtest) * 1e3:.3g} mV, limit 10 mV")
    idet = rfmeas.window_mean(time, wave["i_det"], *arguments.normal_idle,
                              what="normal-idle window")
    figure("normal_idet_ua", idet * 1e6)
    check("normal_idet", abs(idet) < 1e-6, f"I_det = {idet * 1e6:.3g} uA, limit 1 uA")

    # detector reference start-up
    final = rfmeas.window_mean(time, wave["i_detref"], *arguments.detref_final,
                               what="detector reference final window")
    figure("detref_final_ua", final * 1e6)
    rise = rfmeas.rising_crossing(time, wave["v(det_en)"], vdd / 2, arguments.det_en_time)
    if rise is None:
        check("detref_settle", False, f"DET_EN never rises after {arguments.det_en_time:g} s")
    elif not final > 0:
        check("detref_settle", False, f"detector reference final current {final:g} A")
    else:
        figure("det_en_rise_ns", rise * 1e9)
        settled = rfmeas.value_at(time, wave["i_detref"], rise + 250e-9, "DET_EN + 250 ns")
        error_pct = 100 * (settled / final - 1)
        figure("detref_settle_pct", error_pct)
        check("detref_settle", abs(error_pct) <= 10,
              f"reference 250 ns after DET_EN is {error_pct:+.3g} % of final, limit 10 %")

    # detector mode
    v_off, v_on, delta_v = detector_readings(time, wave["v(test)"], arguments.det_off,
                                             arguments.det_on)
    figure("det_vtest_off_v", v_off, decimals=6)
    figure("det_vtest_on_v", v_on, decimals=6)
    figure("det_delta_mv", delta_v * 1e3)
    check("det_delta", delta_v > 20e-3, f"dV = {delta_v * 1e3:.3g} mV, limit > 20 mV")
    detector_gain = rfmeas.voltage_gain_db(time, wave["v(rf_in)"], wave["v(rf_out)"],
                                           arguments.f0, *arguments.det_tone)
    figure("det_gain_db", detector_gain)
    if delta_v > 0:
        inferred = rfmeas.inferred_gain_db(gain_tt, delta_v, delta_v_tt, temperature)
        figure("det_gain_inferred_db", inferred)
        figure("det_gain_error_db", abs(inferred - gain))
        check("det_gain", abs(inferred - gain) <= 3,
              f"T-corrected inferred gain {inferred:.3g} dB against {gain:.3g} dB, limit 3 dB")
    else:
        check("det_gain", False, "no inferred gain, dV is not positive")

    # replica mode; magnitudes, because the sign of I_TEST is the bench's convention
    itest = rfmeas.window_mean(time, wave["i_test"], *arguments.rep, what="replica window")
    icore = rfmeas.window_mean(time, wave["i_core"], *arguments.rep, what="replica window")
    expected = abs(icore) / arguments.n_rep
    figure("rep_itest_ua", abs(itest) * 1e6)
    figure("rep_expected_ua", expected * 1e6)
    if expected > 0:
        error_pct = 100 * (abs(itest) / expected - 1)
        figure("rep_error_pct", error_pct)
        check("rep_current", abs(error_pct) <= 10,
              f"I_TEST {error_pct:+.3g} % from I_core/N_rep, limit 10 %")
    else:
        check("rep_current", False, "core current is zero in the replica window")

    # break-before-make over the whole run
    overlap = rfmeas.overlap_time(time, wave["v(sw_det)"], wave["v(sw_rep)"], vdd / 2)
    figure("sw_overlap_ns", overlap * 1e9)
    check("sw_overlap", overlap == 0, f"SW_DET and SW_REP both high for {overlap * 1e9:.3g} ns")

    if failures:
        note("failed: " + ", ".join(failures))
    figure("mode_faults", len(failures))


# ARGUMENTS

def window(parser, flag, text, required=True):
    parser.add_argument(flag, nargs=2, type=float, metavar=("START", "STOP"),
                        required=required, help=text + " (s)")


def parse(argv):
    parser = argparse.ArgumentParser(
        description="Figures from the data files that a bench writes into its run folder.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, text):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        return sub

    nf = command("nf", "noise figure from noise.txt and gain.txt")
    nf.add_argument("--rs", type=float, default=50.0, help="source resistance (ohm)")
    nf.add_argument("--f0", type=float, default=2.44e9)

    mu = command("mu", "least Edwards-Sinsky mu from s2p.txt (v1a, v2a, v1b, v2b)")
    mu.add_argument("--fmin", type=float, default=0.1e9)
    mu.add_argument("--fmax", type=float, default=10e9)

    iip3 = command("iip3", "two-tone IIP3 from iip3.txt")
    iip3.add_argument("--pin-dbm", type=float, default=-35.0,
                      help="available power of each tone")
    iip3.add_argument("--window", type=float, default=100e-9,
                      help="analysed time at the end of the run (s)")
    iip3.add_argument("--f1", type=float, default=2.43e9)
    iip3.add_argument("--f2", type=float, default=2.45e9)

    testmode = command("testmode", "test-mode gain inference from tm.txt")
    window(testmode, "--off", "tone off, TEST settled")
    window(testmode, "--on", "tone on, TEST settled")
    window(testmode, "--tone", "whole periods of f0 for the simulated gain")
    testmode.add_argument("--f0", type=float, default=2.44e9)
    testmode.add_argument("--emf-amplitude", type=float, required=True,
                          help="peak EMF of the 50 ohm tone source (V)")
    testmode.add_argument("--temp-correct", type=float, metavar="CELSIUS",
                          help="scale the detector step by T/300.15 K")
    calibration = testmode.add_mutually_exclusive_group(required=True)
    calibration.add_argument("--cal", help="calibration JSON, relative to the project root")
    calibration.add_argument("--write-cal", metavar="FILE",
                             help="write the calibration JSON from this run instead")


    startup = command("startup", "supply settling after a ramp and after a held-off start")
    startup.add_argument("--ramp-start", type=float, default=0.0,
                         help="start of the supply ramp (s)")
    startup.add_argument("--release", type=float, required=True,
                         help="release of the zero-current hold (s)")
    window(startup, "--final", "window of the settled current (s)")
    startup.add_argument("--floor-ua", type=float, default=1.0,
                         help="least half-width of the settling band (uA)")
    whole = command("whole", "mode checks of the whole-circuit run from whole.txt")
    window(whole, "--normal", "normal mode, tone on, whole periods of f0")
    window(whole, "--normal-idle", "normal mode, no tone")
    whole.add_argument("--det-en-time", type=float, required=True,
                       help="time from which the rise of DET_EN is searched (s)")
    window(whole, "--detref-final", "detector reference settled")
    window(whole, "--det-off", "detector mode, tone off")
    window(whole, "--det-on", "detector mode, tone on")
    window(whole, "--det-tone", "detector mode, whole periods of f0")
    window(whole, "--rep", "replica mode")
    whole.add_argument("--n-rep", type=float, required=True, help="core to replica ratio")
    whole.add_argument("--temp", type=float, help="Celsius (default: $SIGNOFF_TEMP)")
    whole.add_argument("--vdd", type=float, help="V (default: $SIGNOFF_VDD)")
    whole.add_argument("--cal", required=True, help="calibration JSON, relative to the project root")
    whole.add_argument("--f0", type=float, default=2.44e9)
    return parser.parse_args(argv)


MEASUREMENTS = {
    "nf": measure_nf,
    "mu": measure_mu,
    "iip3": measure_iip3,
    "testmode": measure_testmode,
    "startup": measure_startup,
    "whole": measure_whole,
}


def main(argv=None):
    arguments = parse(argv)
    try:
        MEASUREMENTS[arguments.command](arguments, run_folder(arguments))
    except MeasurementError as error:
        print(f"post.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
