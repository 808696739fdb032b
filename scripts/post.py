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

def noise_figure(arguments, folder, noise_file, gain_file):
    noise = rfmeas.read_wrdata(folder / noise_file)
    gain = rfmeas.read_wrdata(folder / gain_file)
    onoise = rfmeas.value_at(noise.scale, noise.column("onoise_spectrum"), arguments.f0,
                             f"{noise_file} frequency")
    response = rfmeas.value_at(gain.scale, gain.column("v(rf_out)"), arguments.f0,
                               f"{gain_file} frequency")
    return rfmeas.noise_figure_db(abs(onoise), abs(response), arguments.rs)


def measure_nf(arguments, folder):
    figure("nf_db", noise_figure(arguments, folder, "noise.txt", "gain.txt"))
    if arguments.low_gain:
        figure("nf_lo_db", noise_figure(arguments, folder, "noise_lo.txt", "gain_lo.txt"))


def least_mu(arguments, folder, name):
    table = rfmeas.read_wrdata(folder / name, min_points=2)
    ports = [table.column(column) for column in ("v1a", "v2a", "v1b", "v2b")]
    mu = rfmeas.mu_edwards_sinsky(*rfmeas.s_from_ports(*ports))
    least, frequency = rfmeas.minimum_in_band(table.scale, mu, arguments.fmin, arguments.fmax)
    note(f"{name}: least mu at {frequency / 1e9:.4g} GHz")
    return least


def measure_mu(arguments, folder):
    figure("mu_min", least_mu(arguments, folder, "s2p.txt"))
    if arguments.low_gain:
        figure("mu_lo_min", least_mu(arguments, folder, "s2p_lo.txt"))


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


def measure_compression(arguments, folder):
    names = ["v(rf_in)", "v(rf_out)"]
    time, columns = transient(folder, "comp_lo.txt", names)
    vin, vout = (real_column(values, name) for values, name in zip(columns, names))
    large = rfmeas.voltage_gain_db(time, vin, vout, arguments.f0, *arguments.tone)
    ac = rfmeas.read_wrdata(folder / "ac_lo.txt")
    pin = rfmeas.value_at(ac.scale, ac.column("v(rf_in)"), arguments.f0, "ac_lo.txt frequency")
    pout = rfmeas.value_at(ac.scale, ac.column("v(rf_out)"), arguments.f0, "ac_lo.txt frequency")
    if abs(pin) == 0:
        raise MeasurementError("ac_lo.txt: v(rf_in) is zero at f0")
    small = 20 * math.log10(abs(pout) / abs(pin))
    figure("compression_lo_db", small - large)
    figure("gain_lo_small_db", small)
    figure("gain_lo_large_db", large)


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
        if not (arguments.generated_by and arguments.run and arguments.sources):
            raise MeasurementError("--write-cal needs --generated-by, --run and --sources")
        rfmeas.write_calibration(path, gain, delta_v, arguments.generated_by, arguments.run,
                                 arguments.sources, PROJECT_ROOT)
        note(f"wrote {path}")
    else:
        path = project_path(arguments.cal)
        gain_tt, delta_v_tt = rfmeas.read_calibration(path)
        try:
            rfmeas.check_calibration_sources(path, PROJECT_ROOT)
        except MeasurementError as error:
            # The pair holds the typical pin ratio of the files it names; once one has
            # changed the inference is left unprinted, and the rows that judge it fail for
            # want of a value. The run's own figures below do not rest on it.
            note(f"post.py testmode: error: {error} (make calibrate); gain_error_db not printed")
        else:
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


POWER_TIMELINE = {"window": 2}


def operating_point(arguments):
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("no corner: give --corner or set SIGNOFF_CORNER")
    return (corner, from_environment(arguments.vdd, "SIGNOFF_VDD", "supply (--vdd)"),
            from_environment(arguments.temp, "SIGNOFF_TEMP", "temperature (--temp)"))


def measure_power(arguments, folder):
    # The supply current and the core's, read across the series loss resistor of Ls as the
    # whole run reads it, averaged over the window of the deck's own power figure.
    time, columns = transient(folder, "power.txt", ["i_vdd", "i_ls"])
    supply, core = (real_column(values, name) for values, name in zip(columns, ["i_vdd", "i_ls"]))
    span = rfmeas.read_timeline(folder / "power_windows.txt", POWER_TIMELINE)["window"]
    supply_ma = rfmeas.window_mean(time, supply, *span, what="power window") * 1e3
    core_ma = rfmeas.window_mean(time, core, *span, what="power window") * 1e3
    if not core_ma > 0:
        raise MeasurementError(f"core current {core_ma:g} mA is not positive")
    point = operating_point(arguments)
    figure("supply_ma", supply_ma)
    figure("core_ma", core_ma)

    if arguments.write_nominal:
        if not (arguments.generated_by and arguments.run and arguments.sources):
            raise MeasurementError("--write-nominal needs --generated-by, --run and --sources")
        path = project_path(arguments.write_nominal)
        rfmeas.write_core_nominal(path, core_ma, point, arguments.sources, PROJECT_ROOT,
                                  arguments.generated_by, arguments.run)
        note(f"wrote {path}")
        return
    try:
        nominal_ma, nominal_point = rfmeas.read_core_nominal(project_path(arguments.nominal),
                                                              PROJECT_ROOT)
    except MeasurementError as error:
        # The supply figures above do not rest on the nominal, so they stand; the core's
        # error is left unprinted, and a row that judges it finds no value and fails.
        note(f"post.py power: error: {error} (make calibrate-core); core_error_pct not printed")
        return
    if not rfmeas.same_operating_point(point, nominal_point):
        # only the nominal's own corner has a nominal: elsewhere the current is printed alone
        note("core_error_pct is judged at the nominal's corner "
             f"({nominal_point[0]}, {nominal_point[1]:g} V, {nominal_point[2]:g} C) only; "
             f"this run is at {point[0]}, {point[1]:g} V, {point[2]:g} C")
        return
    figure("core_nominal_ma", nominal_ma)
    figure("core_error_pct", 100 * (core_ma / nominal_ma - 1))


POWERDOWN_TIMELINE = {"clock": 1, "clock_on": 2, "clock_off": 2, "en_rise": 1, "final": 2,
                      "burst_length": 1, "wake_burst": 1, "last_burst": 1}


def measure_powerdown(arguments, folder):
    # First pass, no tone: the supply current while off, and the core current (across
    # Ls's series loss) from EN's rise. Second pass: the same with two tone bursts, one
    # from where the first pass's core current came within the band, one at the end.
    time, columns = transient(folder, "pd_wake.txt", ["i_vdd", "i_ls"])
    supply, core = (real_column(values, name) for values, name in zip(columns, ["i_vdd", "i_ls"]))
    times = rfmeas.read_timeline(folder / "powerdown_windows.txt", POWERDOWN_TIMELINE)
    en_rise = times["en_rise"]
    if not (times["clock_off"][1] <= en_rise < times["final"][0]):
        raise MeasurementError("the off window must end by EN's rise and the final window "
                               "follow it")

    figure("pd_current_ua", rfmeas.window_mean(time, supply, *times["clock_off"],
                                               what="off window, clock stopped") * 1e6)
    figure("pd_current_clk_ua", rfmeas.window_mean(time, supply, *times["clock_on"],
                                                   what="off window, clock running") * 1e6)

    final_ma = rfmeas.window_mean(time, core, *times["final"], what="final window") * 1e3
    figure("core_final_ma", final_ma)
    if not final_ma >= arguments.min_core_ma:
        # a reference that never left zero: the whole span after EN is reported
        span = times["final"][1] - en_rise
        note(f"core current {final_ma:.4g} mA in the final window, under "
             f"{arguments.min_core_ma:g} mA: the bias did not start; wake_us is the span "
             "from EN to the final window's end")
        figure("wake_us", span * 1e6)
        return
    seconds, _, settled = rfmeas.settling_time(time, core, en_rise, times["final"],
                                               band=arguments.band)
    figure("wake_current_us", seconds * 1e6)
    if not settled:
        note("the core current is outside the band at the end of the run; that time is "
             "reported")
        figure("wake_us", seconds * 1e6)
        return

    # The core current's band implies the gain where the burst from that point holds
    # the gain within its limit of the final burst's
    burst_time, (burst_in, burst_out) = transient(folder, "pd_burst.txt", ["v(rf_in)", "v(rf_out)"])
    gains = [rfmeas.voltage_gain_db(burst_time, real_column(burst_in, "v(rf_in)"),
                                    real_column(burst_out, "v(rf_out)"), arguments.f0,
                                    times[name], times[name] + times["burst_length"])
             for name in ("wake_burst", "last_burst")]
    figure("wake_gain_db", gains[0])
    figure("final_gain_db", gains[1])
    figure("wake_gain_error_db", gains[0] - gains[1])
    burst = times["wake_burst"] - en_rise
    if burst > seconds + arguments.burst_slack:
        raise MeasurementError(f"the first burst starts {burst * 1e6:.4g} us after EN, past "
                               f"the core current's settling at {seconds * 1e6:.4g} us")
    if abs(gains[0] - gains[1]) > arguments.gain_band:
        raise MeasurementError(
            f"gain {gains[0]:.4g} dB where the core current came within "
            f"{100 * arguments.band:g} %, {gains[0] - gains[1]:+.3g} dB from its final "
            f"{gains[1]:.4g} dB: the current's band does not imply the gain's "
            f"{arguments.gain_band:g} dB here")
    figure("wake_us", max(seconds, burst) * 1e6)


GAINSTEP_TIMELINE = {"burst_length": 1, "reference": 1, "gain_fall": 1, "fall_bursts": 3,
                     "gain_rise": 1, "rise_bursts": 3}


def settling_offset(offsets, gains, band):
    """Earliest burst offset from which that burst and every later one lie within band of
    the last burst's gain; the last burst sets the final value, so a gain out of band at
    every burst before it settles at the last burst's offset."""
    final = gains[-1]
    settled = offsets[-1]
    for offset, gain in reversed(list(zip(offsets[:-1], gains[:-1]))):
        if abs(gain - final) > band:
            break
        settled = offset
    return settled


def measure_gainstep(arguments, folder):
    # GAIN falls, then rises; after each edge, bursts at rising offsets, the last the new
    # gain's final value. A reference burst before the fall holds the high gain.
    names = ["v(rf_in)", "v(rf_out)"]
    time, columns = transient(folder, "gs.txt", names)
    vin, vout = (real_column(values, name) for values, name in zip(columns, names))
    times = rfmeas.read_timeline(folder / "gainstep_windows.txt", GAINSTEP_TIMELINE)
    length = times["burst_length"]
    if not arguments.band > 0:
        raise MeasurementError("--band must be positive")
    fall, rise = times["gain_fall"], times["gain_rise"]
    fall_bursts, rise_bursts = times["fall_bursts"], times["rise_bursts"]
    # every burst on the side of its edge, the bursts in order, the last of the fall's
    # before the rise: a timeline that breaks this is a bench fault, not a pass
    starts = [times["reference"], fall, *fall_bursts, rise, *rise_bursts]
    if not all(later > earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasurementError("the gain-step timeline must run: reference burst, GAIN "
                               "falling, its bursts in order, GAIN rising, its bursts in order")
    if not (times["reference"] + length <= fall and fall_bursts[-1] + length <= rise):
        raise MeasurementError("a burst overlaps the GAIN edge after it")
    limit = arguments.limit_us * 1e-6
    for edge, bursts in ((fall, fall_bursts), (rise, rise_bursts)):
        if not bursts[-1] - edge > limit:
            raise MeasurementError(f"the final burst, {(bursts[-1] - edge) * 1e6:.4g} us after "
                                   f"its edge, is not past the {arguments.limit_us:g} us "
                                   "limit: it cannot stand for the settled gain")

    def gain(start):
        return rfmeas.voltage_gain_db(time, vin, vout, arguments.f0, start, start + length)

    high = gain(times["reference"])
    figure("gain_hi_db", high)
    settle = []
    previous = high
    for name, edge, bursts, sign in (("fall", fall, fall_bursts, 1), ("rise", rise, rise_bursts, -1)):
        offsets = [start - edge for start in bursts]
        gains = [gain(start) for start in bursts]
        for offset, value in zip(offsets, gains):
            figure(f"{name}_gain_{round(offset * 1e9):d}ns_db", value)
        # the settled step, high gain less low gain: before and after the fall, or after
        # and before the rise
        step = sign * (previous - gains[-1])
        figure(f"{name}_step_db", step)
        if not step >= arguments.min_step_db:
            raise MeasurementError(
                f"GAIN {name}ing moved the gain by {step:+.3g} dB (high less low), under "
                f"{arguments.min_step_db:g} dB: no gain step to time")
        seconds = settling_offset(offsets, gains, arguments.band)
        if seconds > limit:
            note(f"GAIN {name}ing: the gain {offsets[-2] * 1e6:.3g} us after the edge is "
                 f"{gains[-2] - gains[-1]:+.3g} dB from its final {gains[-1]:.4g} dB, "
                 f"outside {arguments.band:g} dB; the final burst's time is reported")
        figure(f"{name}_settle_us", seconds * 1e6)
        settle.append(seconds)
        previous = gains[-1]
    figure("gain_settle_us", max(settle) * 1e6)


WHOLE_COLUMNS = ["v(rf_in)", "v(rf_out)", "v(test)", "i_vdd", "i_ls", "i_test",
                 "sw_det", "sw_rep", "det_en"]
WHOLE_TIMELINE = {"clock": 2, "base": 2, "normal_tone": 2,
                  "pd_en_fall": 1, "pd_clock_stopped": 2, "pd_off": 2, "pd_en_rise": 1,
                  "wake_tone": 2,
                  "test_en_rise": 1, "det_off": 2, "det_on": 2, "sel_rise": 1, "rep": 2,
                  "test_en_fall": 1, "exit": 2, "exit_tone": 2,
                  "gain_window_length": 1,
                  "gain_fall": 1, "low_bursts": 2, "low_burst_length": 1,
                  "tm_test_en_rise": 1, "tm_armed": 2, "tm_en_fall": 1, "tm_clock_stop": 1,
                  "tm_switches": 2, "tm_off": 2}
DETECTOR_WARM_UP = 250e-9
# A printed window end may differ from its start plus the window length by the print's
# rounding: 6 digits of a time up to 10 us
WINDOW_END_TOLERANCE = 0.02e-9
GAIN_WINDOWS = ("normal_tone", "wake_tone", "det_on", "exit_tone")


# From this temperature on, at process ff, the whole run's off current has the fast-hot budget
FAST_HOT_C = 105.0


def measure_whole(arguments, folder):
    time, columns = transient(folder, "whole.txt", WHOLE_COLUMNS)
    wave = {name: real_column(values, name) for name, values in zip(WHOLE_COLUMNS, columns)}
    times = rfmeas.read_timeline(folder / "whole_windows.txt", WHOLE_TIMELINE)
    period, phase = times["clock"]
    temperature = from_environment(arguments.temp, "SIGNOFF_TEMP", "temperature (--temp)")
    vdd = from_environment(arguments.vdd, "SIGNOFF_VDD", "supply (--vdd)")
    gain_tt, delta_v_tt = rfmeas.read_calibration(project_path(arguments.cal))
    if not arguments.n_rep > 0:
        raise MeasurementError("--n-rep must be positive")
    if not arguments.rep_draw >= 0:
        raise MeasurementError("--rep-draw must not be negative")
    if not arguments.off_limit_ua > 0:
        raise MeasurementError("--off-limit-ua must be positive")
    process = arguments.process or os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise MeasurementError("no process corner: give --process or set SIGNOFF_PROCESS")
    # The off current's limit is the row's at the locked corners; fast and hot (the
    # crossings' ff at 105 C) the plan's budget there, as the crossings' pd_current_hot
    # row judges the powerdown bench
    off_limit_ua = arguments.off_limit_ua
    if arguments.off_limit_fast_hot_ua is not None:
        if not arguments.off_limit_fast_hot_ua > 0:
            raise MeasurementError("--off-limit-fast-hot-ua must be positive")
        if process == "ff" and temperature >= FAST_HOT_C:
            off_limit_ua = arguments.off_limit_fast_hot_ua
    kelvin = temperature + rfmeas.ZERO_CELSIUS_KELVIN
    failures = []
    off_limit = off_limit_ua * 1e-6

    # The power-down windows must lie where the bench says the macro is off with the clock
    # stopped, and the burst within the wake-up limit of EN's rise: a timeline that breaks
    # this is a bench fault, not a pass
    fall, (stopped, restarted), off = times["pd_en_fall"], times["pd_clock_stopped"], times["pd_off"]
    rise, wake = times["pd_en_rise"], times["wake_tone"]
    if not (times["normal_tone"][1] < fall < stopped <= off[0] < off[1] <= restarted < rise
            < wake[0] < wake[1] < times["test_en_rise"]):
        raise MeasurementError("the power-down timeline must run, between the first gain window "
                               "and TEST_EN's rise, EN falling, the clock stopped, the off "
                               "window, the clock restarted, EN rising, the wake burst")
    if wake[0] - rise > arguments.wake_limit_us * 1e-6 + 1e-12:
        raise MeasurementError(f"the wake burst starts {(wake[0] - rise) * 1e6:.4g} us after EN "
                               f"rises, past the {arguments.wake_limit_us:g} us limit")
    # The gain step: GAIN falls after the exit's gain window, both low-gain bursts lie
    # within the gain_settle row's limit of the edge and end before TEST_EN rises again
    gain_fall, low_bursts, low_length = (times["gain_fall"], times["low_bursts"],
                                         times["low_burst_length"])
    if not (times["exit_tone"][1] < gain_fall < low_bursts[0] < low_bursts[0] + low_length
            <= low_bursts[1] < low_bursts[1] + low_length < times["tm_test_en_rise"]):
        raise MeasurementError("the gain-step timeline must run, between the exit's gain window "
                               "and TEST_EN's second rise, GAIN falling, then the two low-gain "
                               "bursts")
    if low_bursts[1] - gain_fall > arguments.gain_settle_limit_us * 1e-6 + 1e-12:
        raise MeasurementError(f"the second low-gain burst starts "
                               f"{(low_bursts[1] - gain_fall) * 1e6:.4g} us after GAIN falls, "
                               f"past the {arguments.gain_settle_limit_us:g} us limit")
    tm_fall, tm_off = times["tm_en_fall"], times["tm_off"]
    if not (times["exit_tone"][1] < times["tm_test_en_rise"] < times["tm_armed"][0]
            < times["tm_armed"][1] <= tm_fall < times["tm_switches"][0]
            and tm_fall < times["tm_clock_stop"] <= tm_off[0] < tm_off[1]):
        raise MeasurementError("the test-mode power-down timeline must run, after the exit's "
                               "gain window, TEST_EN rising, the switch closed, EN falling, "
                               "then the clock stopped before the off window")

    def check(name, passed, text):
        note(f"check {name}: {text} {'OK' if passed else 'FAIL'}")
        if not passed:
            failures.append(name)

    def mean(column, window, what):
        span = times[window] if isinstance(window, str) else window
        return rfmeas.window_mean(time, wave[column], *span, what=what)

    # A gain window is its start and the bench's window length: ngspice prints its ends to
    # six digits, which leaves a 25-period window a few ps off whole periods
    gain_length = times["gain_window_length"]
    for window in GAIN_WINDOWS:
        start, stop = times[window]
        if abs(stop - start - gain_length) > WINDOW_END_TOLERANCE:
            raise MeasurementError(f"the {window} window spans {(stop - start) * 1e9:.6g} ns, "
                                   f"not the gain window's {gain_length * 1e9:.6g} ns")

    def tone_gain(window):
        start = times[window][0]
        return rfmeas.voltage_gain_db(time, wave["v(rf_in)"], wave["v(rf_out)"], arguments.f0,
                                      start, start + gain_length)

    def forced(window):
        # the tester's force is the bench's: a pin not at it is a bench fault
        pin = mean("v(test)", window, f"{window} window")
        if abs(pin - arguments.force_v) > 10e-3:
            raise MeasurementError(f"TEST is at {pin:.4g} V in the {window} window, not at the "
                                   f"tester's {arguments.force_v:g} V force")

    # The supply current less the core's (read across Ls) holds the bias, the logic,
    # the replica and the detector; against the first normal window it is the
    # detector's while the replica is off.
    wave["i_rest"] = wave["i_vdd"] - wave["i_ls"]

    def detector_current(window, what):
        return mean("i_rest", window, what) - base_rest

    # NORMAL MODE
    gain = tone_gain("normal_tone")
    figure("gain_db", gain)
    vtest = mean("v(test)", "base", "normal window")
    figure("normal_vtest_mv", vtest * 1e3)
    check("normal_vtest", abs(vtest) < 10e-3, f"|V(TEST)| = {abs(vtest) * 1e3:.3g} mV, limit 10 mV")
    base_rest = mean("i_rest", "base", "normal window")

    # POWER-DOWN IN NORMAL MODE, the clock stopped, the tone off, no force on TEST yet
    supply = mean("i_vdd", "pd_off", "off window")
    figure("pd_supply_ua", supply * 1e6, decimals=6)
    check("pd_supply", abs(supply) < off_limit,
          f"supply current {supply * 1e6:.3g} uA while off, clock stopped, limit "
          f"{off_limit_ua:g} uA")
    vtest = mean("v(test)", "pd_off", "off window")
    figure("pd_vtest_mv", vtest * 1e3)
    check("pd_vtest", abs(vtest) < 10e-3,
          f"|V(TEST)| = {abs(vtest) * 1e3:.3g} mV while off, limit 10 mV")
    off_rest = mean("i_rest", "pd_off", "off window")
    wake_gain = tone_gain("wake_tone")
    figure("wake_gain_db", wake_gain)
    figure("wake_gain_error_db", wake_gain - gain)
    check("wake_gain", abs(wake_gain - gain) <= arguments.wake_gain_tolerance,
          f"gain {wake_gain:.4g} dB {(wake[0] - rise) * 1e6:.3g} us after EN rises against "
          f"{gain:.4g} dB, limit {arguments.wake_gain_tolerance:g} dB")

    # DETECTOR START-UP: the last whole clock period before DET_EN + 250 ns
    final = detector_current("det_off", "detector tone-off window")
    figure("det_current_ua", final * 1e6)
    rise = rfmeas.rising_crossing(time, wave["det_en"], vdd / 2, times["test_en_rise"])
    if rise is None:
        check("detref_settle", False, f"DET_EN never rises after {times['test_en_rise']:g} s")
    elif not final > 1e-6:
        check("detref_settle", False, f"detector current {final * 1e6:.3g} uA in detector mode")
    else:
        figure("det_en_rise_ns", rise * 1e9)
        end = rfmeas.quiet_point_before(rise + DETECTOR_WARM_UP, period, phase)
        settled = detector_current((end - period, end), "detector warm-up period")
        error_pct = 100 * (settled / final - 1)
        figure("detref_settle_pct", error_pct)
        check("detref_settle", abs(error_pct) <= 10,
              f"detector current in the period before DET_EN + 250 ns is {error_pct:+.3g} % "
              "of its final value, limit 10 %")

    # DETECTOR MODE; the step goes as 1/T, so it is judged at 27 C's scale
    v_off, v_on, delta_v = detector_readings(time, wave["v(test)"], times["det_off"],
                                             times["det_on"])
    corrected = delta_v * kelvin / rfmeas.CALIBRATION_KELVIN
    figure("det_vtest_off_v", v_off, decimals=6)
    figure("det_vtest_on_v", v_on, decimals=6)
    figure("det_delta_mv", delta_v * 1e3)
    figure("det_delta_corr_mv", corrected * 1e3)
    check("det_delta", corrected > 20e-3,
          f"dV T/300.15 K = {corrected * 1e3:.3g} mV (dV = {delta_v * 1e3:.3g} mV), limit > 20 mV")
    figure("det_gain_db", tone_gain("det_on"))
    try:
        rfmeas.check_calibration_sources(project_path(arguments.cal), PROJECT_ROOT)
        stale = None
    except MeasurementError as error:
        stale = str(error)
    if stale is not None:
        # as in the testmode post (review H4): a pair made for other files infers nothing
        check("det_gain", False, f"no inferred gain: {stale} (make calibrate)")
    elif delta_v > 0:
        inferred = rfmeas.inferred_gain_db(gain_tt, delta_v, delta_v_tt, temperature)
        figure("det_gain_inferred_db", inferred)
        figure("det_gain_error_db", abs(inferred - gain))
        check("det_gain", abs(inferred - gain) <= 3,
              f"T-corrected inferred gain {inferred:.3g} dB against {gain:.3g} dB, limit 3 dB")
    else:
        check("det_gain", False, "no inferred gain, dV is not positive")

    # REPLICA MODE
    # Magnitudes, because the sign of I_TEST is the bench's convention. The replica's
    # source is S too, and it draws D times I_M1/N_rep there before its mirror scales the
    # current down, so I_Ls = I_M1 (1 + D/N_rep) here: I_M1/N_rep = I_Ls/(N_rep + D).
    forced("rep")
    itest = mean("i_test", "rep", "replica window")
    expected = abs(mean("i_ls", "rep", "replica window")) / (arguments.n_rep + arguments.rep_draw)
    figure("rep_itest_ua", abs(itest) * 1e6)
    figure("rep_expected_ua", expected * 1e6)
    if expected > 0:
        error_pct = 100 * (abs(itest) / expected - 1)
        figure("rep_error_pct", error_pct)
        check("rep_current", abs(error_pct) <= 10,
              f"I_TEST {error_pct:+.3g} % from I_core/N_rep, limit 10 %")
    else:
        check("rep_current", False, "core current is zero in the replica window")

    # BREAK-BEFORE-MAKE over the whole run
    overlap = rfmeas.overlap_time(time, wave["sw_det"], wave["sw_rep"], vdd / 2)
    figure("sw_overlap_ns", overlap * 1e9)
    check("sw_overlap", overlap == 0, f"SW_DET and SW_REP both high for {overlap * 1e9:.3g} ns")

    # EXIT TO NORMAL MODE, the tester's force still on
    forced("exit")
    leak = mean("i_test", "exit", "exit window")
    figure("exit_itest_na", leak * 1e9)
    check("exit_itest", abs(leak) < 0.1e-6, f"|I_TEST| = {abs(leak) * 1e9:.3g} nA, limit 100 nA")
    highest = max(rfmeas.window_extremes(time, wave[name], *times["exit"], what="exit window")[1]
                  for name in ("sw_det", "sw_rep"))
    figure("exit_switch_v", highest)
    check("exit_switches", highest < vdd / 2,
          f"SW_DET and SW_REP reach {highest:.3g} V, limit VDD/2")
    left = detector_current("exit", "exit window")
    figure("exit_idet_ua", left * 1e6)
    check("exit_idet", abs(left) < 1e-6,
          f"supply current less the core's is {left * 1e6:+.3g} uA from the first normal "
          "window, limit 1 uA")
    exit_gain = tone_gain("exit_tone")
    figure("exit_gain_db", exit_gain)
    check("exit_gain", abs(exit_gain - gain) <= arguments.exit_gain_tolerance,
          f"gain {exit_gain:.4g} dB against {gain:.4g} dB, limit "
          f"{arguments.exit_gain_tolerance:g} dB")

    # GAIN STEP in normal mode: the later burst against the first normal window's gain, and
    # the earlier against the later
    low_gains = [rfmeas.voltage_gain_db(time, wave["v(rf_in)"], wave["v(rf_out)"], arguments.f0,
                                        start, start + low_length) for start in low_bursts]
    figure("low_gain_early_db", low_gains[0])
    figure("low_gain_db", low_gains[1])
    step = gain - low_gains[1]
    figure("low_step_db", step)
    low_step_min, low_step_max = arguments.low_step_db
    check("low_step", low_step_min <= step <= low_step_max,
          f"low gain {low_gains[1]:.4g} dB {(low_bursts[1] - gain_fall) * 1e6:.3g} us after GAIN "
          f"falls, {step:.4g} dB under {gain:.4g} dB, limit {low_step_min:g} to "
          f"{low_step_max:g} dB")
    figure("low_settle_db", low_gains[0] - low_gains[1])
    check("low_settle", abs(low_gains[0] - low_gains[1]) <= arguments.low_settle_tolerance,
          f"low gain {low_gains[0]:.4g} dB {(low_bursts[0] - gain_fall) * 1e6:.3g} us after GAIN "
          f"falls against {low_gains[1]:.4g} dB at {(low_bursts[1] - gain_fall) * 1e6:.3g} us, "
          f"limit {arguments.low_settle_tolerance:g} dB")

    # EN FALLING IN TEST MODE, in low gain: replica mode entered again, the tester's force on; the
    # supply current less the core's against the normal off window's is the detector's
    # and the replica's
    armed = rfmeas.window_extremes(time, wave["sw_rep"], *times["tm_armed"],
                                   what="window before EN falls")[0]
    figure("en_fall_armed_v", armed)
    check("en_fall_armed", armed > vdd / 2,
          f"SW_REP at least {armed:.3g} V before EN falls, limit above VDD/2")
    highest = max(rfmeas.window_extremes(time, wave[name], *times["tm_switches"],
                                         what="window after EN falls")[1]
                  for name in ("sw_det", "sw_rep"))
    figure("en_fall_switch_v", highest)
    check("en_fall_switches", highest < vdd / 2,
          f"SW_DET and SW_REP reach {highest:.3g} V after EN falls, limit VDD/2")
    forced("tm_off")
    leak = mean("i_test", "tm_off", "test-mode off window")
    figure("en_fall_itest_na", leak * 1e9)
    check("en_fall_itest", abs(leak) < 0.1e-6,
          f"|I_TEST| = {abs(leak) * 1e9:.3g} nA after EN falls, limit 100 nA")
    left = mean("i_rest", "tm_off", "test-mode off window") - off_rest
    figure("en_fall_irest_ua", left * 1e6, decimals=6)
    check("en_fall_irest", abs(left) < 1e-6,
          f"supply current less the core's is {left * 1e6:+.3g} uA from the normal off "
          "window, limit 1 uA")
    supply = mean("i_vdd", "tm_off", "test-mode off window")
    figure("en_fall_supply_ua", supply * 1e6, decimals=6)
    check("en_fall_supply", abs(supply) < off_limit,
          f"supply current {supply * 1e6:.3g} uA after EN falls, clock stopped, limit "
          f"{off_limit_ua:g} uA")

    if failures:
        note("failed: " + ", ".join(failures))
    figure("mode_faults", len(failures))


# ARGUMENTS

def window(parser, flag, text, required=True):
    parser.add_argument(flag, nargs=2, type=float, metavar=("START", "STOP"),
                        required=required, help=text + " (s)")


def calibration_file(parser, read, write, what):
    """The pair of options of a bench that reads a committed JSON file or writes it from its run."""
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument(read, help=f"{what} JSON, relative to the project root")
    group.add_argument(write, metavar="FILE", help=f"write the {what} JSON from this run instead")
    parser.add_argument("--generated-by", help=f"with {write}: what made the file")
    parser.add_argument("--run", help=f"with {write}: the run it comes from")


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
    nf.add_argument("--low-gain", action="store_true",
                    help="also nf_lo_db from noise_lo.txt and gain_lo.txt (GAIN low)")

    mu = command("mu", "least Edwards-Sinsky mu from s2p.txt (v1a, v2a, v1b, v2b)")
    mu.add_argument("--fmin", type=float, default=0.1e9)
    mu.add_argument("--fmax", type=float, default=10e9)
    mu.add_argument("--low-gain", action="store_true",
                    help="also mu_lo_min from s2p_lo.txt (GAIN low)")

    iip3 = command("iip3", "two-tone IIP3 from iip3.txt")
    iip3.add_argument("--pin-dbm", type=float, default=-35.0,
                      help="available power of each tone")
    iip3.add_argument("--window", type=float, default=100e-9,
                      help="analysed time at the end of the run (s)")
    iip3.add_argument("--f1", type=float, default=2.43e9)
    iip3.add_argument("--f2", type=float, default=2.45e9)

    compression = command("compression", "low-gain compression from comp_lo.txt and ac_lo.txt")
    window(compression, "--tone", "whole periods of f0 for the large-signal gain")
    compression.add_argument("--f0", type=float, default=2.44e9)

    testmode = command("testmode", "test-mode gain inference from tm.txt")
    window(testmode, "--off", "tone off, TEST settled")
    window(testmode, "--on", "tone on, TEST settled")
    window(testmode, "--tone", "whole periods of f0 for the simulated gain")
    testmode.add_argument("--f0", type=float, default=2.44e9)
    testmode.add_argument("--emf-amplitude", type=float, required=True,
                          help="peak EMF of the 50 ohm tone source (V)")
    testmode.add_argument("--temp-correct", type=float, metavar="CELSIUS",
                          help="scale the detector step by T/300.15 K")
    calibration_file(testmode, "--cal", "--write-cal", "calibration")
    testmode.add_argument("--sources", nargs="+", metavar="FILE",
                          help="with --write-cal: the files the run depends on, relative to the "
                               "project root; the calibration is stale once one changes")


    startup = command("startup", "supply settling after a ramp and after a held-off start")
    startup.add_argument("--ramp-start", type=float, default=0.0,
                         help="start of the supply ramp (s)")
    startup.add_argument("--release", type=float, required=True,
                         help="release of the zero-current hold (s)")
    window(startup, "--final", "window of the settled current (s)")
    startup.add_argument("--floor-ua", type=float, default=1.0,
                         help="least half-width of the settling band (uA)")
    power = command("power", "supply and core current from power.txt over the window in "
                             "power_windows.txt, the core's against the typical run's")
    calibration_file(power, "--nominal", "--write-nominal", "nominal")
    power.add_argument("--sources", nargs="+", metavar="FILE",
                       help="with --write-nominal: the files the run depends on, relative to "
                            "the project root; the nominal is stale once one changes")
    power.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    power.add_argument("--temp", type=float, help="Celsius (default: $SIGNOFF_TEMP)")
    power.add_argument("--vdd", type=float, help="V (default: $SIGNOFF_VDD)")

    powerdown = command("powerdown", "off current and wake-up from pd_wake.txt, pd_burst.txt "
                                     "and their timeline powerdown_windows.txt")
    powerdown.add_argument("--band", type=float, default=0.02,
                           help="core current's settling band, a fraction of its final value")
    powerdown.add_argument("--gain-band", type=float, default=0.5,
                           help="gain at the settling point against the final burst's (dB)")
    powerdown.add_argument("--burst-slack", type=float, default=2e-9,
                           help="how far the first burst may start past the settling point (s)")
    powerdown.add_argument("--min-core-ma", type=float, default=1.0,
                           help="least final core current of a started bias (mA)")
    powerdown.add_argument("--f0", type=float, default=2.44e9)

    gainstep = command("gainstep", "gain settling after GAIN's edges from gs.txt and its "
                                   "timeline gainstep_windows.txt")
    gainstep.add_argument("--band", type=float, default=0.5,
                          help="settling band around each edge's final burst gain (dB)")
    gainstep.add_argument("--limit-us", type=float, default=0.2,
                          help="the gain_settle row's limit; each final burst must come after "
                               "it to stand for the settled gain (us)")
    gainstep.add_argument("--min-step-db", type=float, default=1.0,
                          help="least settled step, high gain less low gain, that has an "
                               "edge to time (dB)")
    gainstep.add_argument("--f0", type=float, default=2.44e9)

    whole = command("whole", "mode checks of the whole-circuit run, power-down included, from "
                             "whole.txt and its timeline whole_windows.txt")
    whole.add_argument("--n-rep", type=float, required=True, help="core to replica ratio")
    whole.add_argument("--rep-draw", type=float, required=True,
                       help="the replica's own current through Ls, in units of I_M1/N_rep")
    whole.add_argument("--cal", required=True, help="calibration JSON, relative to the project root")
    whole.add_argument("--exit-gain-tolerance", type=float, default=0.5,
                       help="gain after the exit against the first normal window (dB)")
    whole.add_argument("--force-v", type=float, default=0.30, help="tester's force on TEST (V)")
    whole.add_argument("--off-limit-ua", type=float, default=1.0,
                       help="supply current while off, clock stopped (uA)")
    whole.add_argument("--off-limit-fast-hot-ua", type=float,
                       help=f"the same at process ff from {FAST_HOT_C:g} C (uA; default: "
                            "--off-limit-ua)")
    whole.add_argument("--process", help="process corner, tt ss ff (default: $SIGNOFF_PROCESS)")
    whole.add_argument("--wake-limit-us", type=float, default=2.0,
                       help="latest start of the wake burst after EN rises (us)")
    whole.add_argument("--wake-gain-tolerance", type=float, default=0.5,
                       help="gain of the wake burst against the first normal window (dB)")
    whole.add_argument("--low-step-db", nargs=2, type=float, default=[10.0, 14.0],
                       metavar=("LEAST", "MOST"),
                       help="first normal window's gain less the low-gain burst's (dB)")
    whole.add_argument("--low-settle-tolerance", type=float, default=0.5,
                       help="the two low-gain bursts' gains against each other (dB)")
    whole.add_argument("--gain-settle-limit-us", type=float, default=0.2,
                       help="latest start of the second low-gain burst after GAIN falls (us)")
    whole.add_argument("--temp", type=float, help="Celsius (default: $SIGNOFF_TEMP)")
    whole.add_argument("--vdd", type=float, help="V (default: $SIGNOFF_VDD)")
    whole.add_argument("--f0", type=float, default=2.44e9)
    return parser.parse_args(argv)


MEASUREMENTS = {
    "nf": measure_nf,
    "mu": measure_mu,
    "iip3": measure_iip3,
    "compression": measure_compression,
    "testmode": measure_testmode,
    "startup": measure_startup,
    "power": measure_power,
    "whole": measure_whole,
    "powerdown": measure_powerdown,
    "gainstep": measure_gainstep,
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
