import hashlib
import json
import math
import warnings
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23  # J/K
NOISE_REFERENCE_KELVIN = 290.0  # IEEE T0
ZERO_CELSIUS_KELVIN = 273.15
CALIBRATION_KELVIN = 300.15  # 27 C
RELATIVE_MATCH = 1e-6
CYCLE_TOLERANCE = 1e-3
MIN_POINTS_PER_PERIOD = 10


class MeasurementError(Exception):
    pass


# WRDATA FILES

def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class WrdataTable:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def names(self):
        return sorted(self.columns)

    def column(self, name):
        key = column_key(name)
        if key not in self.columns:
            raise MeasurementError(
                f"{self.path}: no column '{name}' (has {', '.join(self.names())})")
        values = self.columns[key]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{self.path}: column '{name}' holds NaN or inf")
        return values


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, min_points=1):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name (real, then
    imaginary part); such a pair is returned as one complex column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with path.open() as stream:
        header = stream.readline().split()
    if not header:
        raise MeasurementError(f"{path}: empty file or blank first line")
    if is_number(header[0]):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable data ({error})") from None
    if len(data) < min_points:
        raise MeasurementError(f"{path}: {len(data)} data rows, need at least {min_points}")
    if data.shape[1] != len(header):
        raise MeasurementError(
            f"{path}: {data.shape[1]} fields a line, header has {len(header)}")

    scale_name = header[0].lower()
    scale = data[:, 0]
    if not np.all(np.isfinite(scale)):
        raise MeasurementError(f"{path}: scale '{scale_name}' holds NaN or inf")
    columns = {}
    index = 1
    while index < len(header):
        key = column_key(header[index])
        if key in columns or key == column_key(scale_name):
            raise MeasurementError(
                f"{path}: column '{header[index]}' repeats (set wr_singlescale, write each vector once)")
        if index + 1 < len(header) and column_key(header[index + 1]) == key:
            columns[key] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[key] = data[:, index]
            index += 1
    return WrdataTable(path, scale_name, scale, columns)


# SAMPLING HELPERS

def value_at(scale, values, point, what="value"):
    """Value at point: a sample within 1e-6 relative, else linear interpolation."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    nearest = int(np.argmin(np.abs(scale - point)))
    if abs(scale[nearest] - point) <= RELATIVE_MATCH * max(abs(point), abs(scale[nearest])):
        return values[nearest]
    if len(scale) < 2 or point < scale.min() or point > scale.max():
        raise MeasurementError(
            f"{what}: {point:g} is outside the data ({scale.min():g} to {scale.max():g})")
    order = np.argsort(scale)
    if np.iscomplexobj(values):
        return (np.interp(point, scale[order], values[order].real)
                + 1j * np.interp(point, scale[order], values[order].imag))
    return np.interp(point, scale[order], values[order])


def check_time(time):
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("time is not increasing")


def check_window(time, start, stop, what="window"):
    if not stop > start:
        raise MeasurementError(f"{what}: empty window {start:g} to {stop:g}")
    slack = RELATIVE_MATCH * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"{what}: window {start:g} to {stop:g} s is not covered by the data "
            f"({time[0]:g} to {time[-1]:g} s)")


def window_mean(time, values, start, stop, what="window"):
    """Time-weighted mean over [start, stop] of a piecewise-linear waveform."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_time(time)
    check_window(time, start, stop, what)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def whole_cycles(frequency, duration):
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE or round(cycles) < 1:
        raise MeasurementError(
            f"window of {duration:g} s holds {cycles:.4f} periods of {frequency:g} Hz, "
            "not a whole number")
    return int(round(cycles))


def tone_phasors(time, values, frequencies, start, stop, points_per_period=64):
    """Complex peak amplitudes X so that values ~ sum Re(X exp(j 2 pi f t)).

    The non-uniform transient samples are resampled by a cubic spline onto a
    uniform grid over [start, stop), then a single-bin DFT is taken at each
    frequency. Every frequency must fit the window in whole periods.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    check_time(time)
    check_window(time, start, stop, "tone window")
    duration = stop - start
    for frequency in frequencies:
        whole_cycles(frequency, duration)

    highest = frequencies.max()
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS_PER_PERIOD * highest * duration:
        raise MeasurementError(
            f"tone window holds {inside} points, need {MIN_POINTS_PER_PERIOD} a period "
            f"of {highest:g} Hz")

    # Fit only the window plus a few samples each side; long runs stay cheap.
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    last = min(int(np.searchsorted(time, stop, side="right")) + 4, len(time))
    section_time = time[first:last]
    section_values = values[first:last]
    keep = np.concatenate(([True], np.diff(section_time) > 0))
    spline = CubicSpline(section_time[keep], section_values[keep])

    count = int(math.ceil(points_per_period * highest * duration))
    grid = start + duration * np.arange(count) / count
    samples = spline(grid)
    return np.array([2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
                     for frequency in frequencies])


def voltage_gain_db(time, input_values, output_values, frequency, start, stop):
    phasor_in, = tone_phasors(time, input_values, [frequency], start, stop)
    phasor_out, = tone_phasors(time, output_values, [frequency], start, stop)
    if abs(phasor_in) == 0:
        raise MeasurementError(f"no input tone at {frequency:g} Hz")
    return 20 * math.log10(abs(phasor_out) / abs(phasor_in))


def amplitude_db(value, what):
    if not abs(value) > 0:
        raise MeasurementError(f"{what}: zero amplitude")
    return 20 * math.log10(abs(value))


# NOISE FIGURE

def noise_factor(onoise, gain_magnitude, source_resistance=50.0):
    """F from the output noise with a noiseless source resistor, H from the EMF."""
    if not gain_magnitude > 0:
        raise MeasurementError("zero gain from the source EMF to the output")
    if source_resistance <= 0:
        raise MeasurementError("source resistance must be positive")
    source_noise = 4 * BOLTZMANN * NOISE_REFERENCE_KELVIN * source_resistance
    return 1 + onoise ** 2 / (source_noise * gain_magnitude ** 2)


def noise_figure_db(onoise, gain_magnitude, source_resistance=50.0):
    return 10 * math.log10(noise_factor(onoise, gain_magnitude, source_resistance))


# TWO-PORT STABILITY

def s_from_ports(v1a, v2a, v1b, v2b):
    """S-parameters from port voltages: run a drives port 1, run b port 2.

    Each drive is a 1 V EMF behind 50 ohm and the other port ends in 50 ohm,
    so the incident wave is 1/2 and V = a + b.
    """
    v1a, v2a, v1b, v2b = (np.asarray(v, dtype=complex) for v in (v1a, v2a, v1b, v2b))
    s11 = 2 * v1a - 1
    s21 = 2 * v2a
    s12 = 2 * v1b
    s22 = 2 * v2b - 1
    return s11, s21, s12, s22


def mu_edwards_sinsky(s11, s21, s12, s22):
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu undefined (S22 - delta conj(S11) and S12 S21 both zero)")
    return (1 - np.abs(s11) ** 2) / denominator


def minimum_in_band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not high > low:
        raise MeasurementError(f"empty band {low:g} to {high:g} Hz")
    slack = RELATIVE_MATCH * high
    if frequency.min() > low + slack or frequency.max() < high - slack:
        raise MeasurementError(
            f"band {low:g} to {high:g} Hz is not covered by the data "
            f"({frequency.min():g} to {frequency.max():g} Hz)")
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 points in {low:g} to {high:g} Hz")
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return float(values[index]), float(frequency[index])


# THIRD-ORDER INTERCEPT

def iip3_dbm(pin_dbm, fundamental_low, fundamental_high, im3_low, im3_high):
    """Input IP3 from output amplitudes at f1, f2, 2f1-f2 and 2f2-f1.

    Returns (iip3, im3_low_dbc, im3_high_dbc); the IM3 levels are against the
    mean of the two fundamentals in dB, and the worse side sets IIP3.
    """
    fundamental_db = 0.5 * (amplitude_db(fundamental_low, "fundamental f1")
                            + amplitude_db(fundamental_high, "fundamental f2"))
    low_dbc = amplitude_db(im3_low, "IM3 at 2f1-f2") - fundamental_db
    high_dbc = amplitude_db(im3_high, "IM3 at 2f2-f1") - fundamental_db
    return pin_dbm - max(low_dbc, high_dbc) / 2, low_dbc, high_dbc


# TEST-MODE INFERENCE

def inferred_gain_db(gain_tt_db, delta_v, delta_v_tt, temperature_celsius=None):
    """G_tt + 10 log10(dV/dV_tt); the detector slope goes as 1/T, so a reading at
    another temperature is scaled by T/300.15 K first."""
    if not delta_v > 0:
        raise MeasurementError(f"detector step dV = {delta_v:g} V is not positive")
    if not delta_v_tt > 0:
        raise MeasurementError(f"calibration step dV_tt = {delta_v_tt:g} V is not positive")
    scaled = delta_v
    if temperature_celsius is not None:
        kelvin = temperature_celsius + ZERO_CELSIUS_KELVIN
        if kelvin <= 0:
            raise MeasurementError(f"temperature {temperature_celsius:g} C is below 0 K")
        scaled = delta_v * kelvin / CALIBRATION_KELVIN
    return gain_tt_db + 10 * math.log10(scaled / delta_v_tt)


def read_calibration(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: calibration file not found")
    try:
        content = json.loads(path.read_text())
        gain = float(content["gain_tt_db"])
        step = float(content["delta_v_tt"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable calibration ({error!r})") from None
    if not (math.isfinite(gain) and math.isfinite(step)):
        raise MeasurementError(f"{path}: calibration holds NaN or inf")
    return gain, step


def write_calibration(path, gain_tt_db, delta_v_tt, generated_by, run, sources, root):
    if not delta_v_tt > 0:
        raise MeasurementError(f"calibration step dV_tt = {delta_v_tt:g} V is not positive")
    if not (generated_by.strip() and run.strip()):
        raise MeasurementError("a calibration must say what made it and from which run")
    if not sources:
        raise MeasurementError("a calibration must name the files it comes from")
    content = {"generated_by": generated_by, "run": run,
               "gain_tt_db": round(gain_tt_db, 4), "delta_v_tt": float(f"{delta_v_tt:.6g}"),
               "sources": {name: file_digest(Path(root) / name) for name in sources}}
    Path(path).write_text(json.dumps(content, indent=2) + "\n")


def check_calibration_sources(path, root):
    """Fails unless the calibration names its files and none has changed since it was made:
    a retuned input moves the pin ratio that the pair holds (review H4)."""
    path = Path(path)
    try:
        sources = dict(json.loads(path.read_text())["sources"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: names no source files ({error!r})") from None
    check_sources(path, sources, root)


def check_sources(path, sources, root):
    if not sources:
        raise MeasurementError(f"{path}: names no source files")
    changed = [name for name, digest in sorted(sources.items())
               if file_digest(Path(root) / name) != digest]
    if changed:
        raise MeasurementError(f"{path} is stale: {', '.join(changed)} changed since it was "
                               "made; remake it from the typical run")


# NOMINAL CORE CURRENT
# The typical run's core current, against which the mismatch samples are judged. The file
# names the files that made it with their SHA-256, and a reading fails once any of them
# has changed, so a stale nominal stops the figure instead of moving it.

def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: source file not found")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_core_nominal(path, core_ma, operating_point, sources, root, generated_by, run):
    if not (math.isfinite(core_ma) and core_ma > 0):
        raise MeasurementError(f"nominal core current {core_ma:g} mA is not positive")
    if not (generated_by.strip() and run.strip()):
        raise MeasurementError("a nominal must say what made it and from which run")
    if not sources:
        raise MeasurementError("a nominal must name the files it comes from")
    corner, vdd, temp = operating_point
    content = {"generated_by": generated_by, "run": run,
               "corner": corner, "vdd": float(vdd), "temp": float(temp),
               "core_ma": float(f"{core_ma:.6g}"),
               "sources": {name: file_digest(Path(root) / name) for name in sources}}
    Path(path).write_text(json.dumps(content, indent=2) + "\n")


def read_core_nominal(path, root):
    """(core_ma, (corner, vdd, temp)) from a nominal file whose sources are unchanged."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: nominal file not found")
    try:
        content = json.loads(path.read_text())
        core_ma = float(content["core_ma"])
        operating_point = (str(content["corner"]), float(content["vdd"]), float(content["temp"]))
        sources = dict(content["sources"])
        provenance = str(content["generated_by"]).strip() and str(content["run"]).strip()
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable nominal ({error!r})") from None
    if not (math.isfinite(core_ma) and core_ma > 0):
        raise MeasurementError(f"{path}: nominal core current {core_ma:g} mA is not positive")
    if not provenance:
        raise MeasurementError(f"{path}: the nominal does not say what made it")
    if not sources:
        raise MeasurementError(f"{path}: the nominal names no source files")
    check_sources(path, sources, root)
    return core_ma, operating_point


def same_operating_point(first, second):
    corner, vdd, temp = first
    other_corner, other_vdd, other_temp = second
    return (corner == other_corner and math.isclose(vdd, other_vdd, abs_tol=1e-9)
            and math.isclose(temp, other_temp, abs_tol=1e-9))


# BENCH TIMELINES

def read_timeline(path, expected, unit=1e-9):
    """Times a bench wrote, one 'name value...' line each, in ns.

    expected maps each name to its count of values; a missing, repeated, unknown or
    garbled line fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        if name not in expected:
            raise MeasurementError(f"{path}:{number}: unknown entry '{name}'")
        if name in found:
            raise MeasurementError(f"{path}:{number}: '{name}' repeats")
        if len(fields) - 1 != expected[name]:
            raise MeasurementError(
                f"{path}:{number}: '{name}' has {len(fields) - 1} values, expected {expected[name]}")
        try:
            values = [float(field) * unit for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: '{name}' holds NaN or inf")
        found[name] = values if len(values) > 1 else values[0]
    missing = [name for name in expected if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no entry for {', '.join(missing)}")
    return found


def quiet_point_before(point, period, phase):
    """Latest time phase + n period at or before point."""
    if not period > 0:
        raise MeasurementError(f"clock period {period:g} s is not positive")
    return phase + period * math.floor((point - phase) / period + RELATIVE_MATCH)


def window_extremes(time, values, start, stop, what="window"):
    """Least and greatest value over [start, stop], ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_time(time)
    check_window(time, start, stop, what)
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    samples = np.concatenate((inside, ends))
    return float(samples.min()), float(samples.max())


# WAVEFORM EVENTS

def rising_crossing(time, values, threshold, after):
    """First time at or after `after` where values rise through threshold, or None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        t0, t1 = time[index], time[index + 1]
        if t1 < after:
            continue
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if crossing >= after:
            return float(crossing)
    return None


def interval_above(t0, t1, v0, v1, threshold):
    """Part of each linear segment where the waveform exceeds threshold."""
    slope = v1 - v0
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = np.where(slope != 0, t0 + (threshold - v0) * (t1 - t0) / slope, t0)
    low = np.where(v0 > threshold, t0, np.where(v1 > threshold, crossing, t1))
    high = np.where(v1 > threshold, t1, np.where(v0 > threshold, crossing, t0))
    return low, high


def overlap_time(time, first, second, threshold):
    """Total time during which both waveforms exceed threshold (linear between samples)."""
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    check_time(time)
    t0, t1 = time[:-1], time[1:]
    low_a, high_a = interval_above(t0, t1, first[:-1], first[1:], threshold)
    low_b, high_b = interval_above(t0, t1, second[:-1], second[1:], threshold)
    both = np.minimum(high_a, high_b) - np.maximum(low_a, low_b)
    return float(np.sum(np.clip(both, 0, None)))


# SUPPLY SETTLING

def settling_time(time, values, start, final_window, band=0.02, floor=0.0):
    check_time(time)
    final = window_mean(time, values, *final_window, what="final window")
    limit = max(band * abs(final), floor)
    if limit <= 0:
        raise MeasurementError("final value is zero and no floor is given: no settling band")
    after = time >= start
    if not after.any():
        raise MeasurementError(f"no samples after the start time {start:g} s")
    outside = after & (np.abs(values - final) > limit)
    if outside[-1]:
        # not settled by the end: the run's length after the start is a lower bound
        return time[-1] - start, final, False
    if not outside.any():
        return 0.0, final, True
    last = np.nonzero(outside)[0][-1]
    return time[last + 1] - start, final, True


def read_model_parameters(path, required):
    """The model bench's model_parameters.txt ('name = number' a line) as a dict; fails
    when the file is missing, a line is unreadable or a required name is absent."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing: the model bench did not fit this corner")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: '{line}' is not 'name = number'") from None
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return values


def sweep_crossing(powers, values, limit, what, scale=None):
    """The power where a sweep's values first reach limit, interpolated linearly between
    the two steps that straddle it (in scale(value) when scale is given); None if no step
    does. A sweep whose first step already reaches it starts too high, and fails."""
    powers = np.asarray(powers, dtype=float)
    values = np.asarray(values, dtype=float)
    if powers.shape != values.shape or powers.ndim != 1 or len(powers) < 2:
        raise MeasurementError(f"powers and {what} must be two lists of one length")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"the sweep of {what} holds NaN or inf")
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("the powers do not rise")
    if values[0] >= limit:
        raise MeasurementError(f"{what} {values[0]:.4g} already reaches {limit:g} at "
                               f"{powers[0]:g} dBm: the sweep starts too high")
    scale = scale or (lambda value: value)
    for k in range(1, len(powers)):
        if values[k] >= limit:
            low, high, target = scale(values[k - 1]), scale(values[k]), scale(limit)
            return float(powers[k - 1] + (powers[k] - powers[k - 1]) * (target - low) / (high - low))
    return None
