"""Model bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TRACE_COLUMNS = ["time_s", "vin", "voutp", "voutn", "settle", "ready", "boost"]


def read_trace(path):
    """Read a model trace; return a dict of arrays keyed by the header names."""
    time, columns = measure.read_table(path, TRACE_COLUMNS[1:])
    header = measure.table_names(path)
    if header != TRACE_COLUMNS:
        raise MeasureError(f"{path}: header is '{' '.join(header)[:80]}', expected '{' '.join(TRACE_COLUMNS)}'")
    if time.size < 2:
        raise MeasureError(f"{path}: {time.size} data rows, need at least 2")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return dict(zip(TRACE_COLUMNS, [time] + columns))


def _projection(time, signal, frequency, start, points):
    """Return the fundamental's amplitude over one period from start."""
    period = 1.0 / frequency
    grid = start + (np.arange(points) + 0.5) * (period / points)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    return 2.0 * abs(np.mean(samples * np.exp(-1j * phase)))


def tone_projection(time, signal, frequency, start, points=256):
    """Return the amplitude of the tone at frequency over the one period from start."""
    time = measure._scale(time, "projection time")
    signal = measure._signal(signal, "projection signal")
    measure._same_length(time, signal, "projection signal")
    frequency = measure._number(frequency, "projection frequency", positive=True)
    start = measure._number(start, "projection start")
    measure._window(time, start, start + 1.0 / frequency, "projection")
    return float(_projection(time, signal, frequency, start, points))


def tail_finals(time, outp, outn, frequency, stop=None):
    """Return the common mode and tone amplitude over the period that ends at stop, or at the end of the record."""
    time = measure._scale(time, "tail time")
    outp = measure._signal(outp, "tail outp")
    outn = measure._signal(outn, "tail outn")
    measure._same_length(time, outp, "tail outp")
    measure._same_length(time, outn, "tail outn")
    frequency = measure._number(frequency, "tail frequency", positive=True)
    stop = time[-1] if stop is None else measure._number(stop, "tail stop")
    start = stop - 1.0 / frequency
    measure._window(time, start, stop, "tail")
    common = measure.time_average(time, (outp + outn) / 2, start, stop)
    amplitude = _projection(time, outp - outn, frequency, start, 256)
    return float(common), float(amplitude)


def settled_finals(time, outp, outn, frequency, earlier, amplitude_tolerance=1e-3, cm_tolerance=1e-4):
    """Return the common mode and tone amplitude over the last period of a settled record.

    The same figures over the period that ends earlier seconds before the end
    must agree within the tolerances, or the record is still moving and fails.
    """
    earlier = measure._number(earlier, "settled earlier", positive=True)
    common, amplitude = tail_finals(time, outp, outn, frequency)
    common_before, amplitude_before = tail_finals(time, outp, outn, frequency, time[-1] - earlier)
    if abs(amplitude - amplitude_before) > amplitude_tolerance * amplitude:
        raise MeasureError(f"settled record: the amplitude moves from {amplitude_before:.6g} to {amplitude:.6g} "
                           f"over the last {earlier:g} s")
    if abs(common - common_before) > cm_tolerance:
        raise MeasureError(f"settled record: the common mode moves from {common_before:.6g} to {common:.6g} V "
                           f"over the last {earlier:g} s")
    return common, amplitude


def wake_settling_us(time, outp, outn, enable_time, frequency, cm_final, amplitude_final, step=0.1e-6,
                     amplitude_tolerance=0.01, cm_tolerance=0.001, settled_periods=2):
    """Return the wake-up time in us, from enable to the point after which the output stays settled.

    The tone's amplitude is projected on sine and cosine over one-period windows
    that start every step from the enable time, whether settle is high or not.
    The amplitude settles at the start after the last window that misses its
    final value by more than amplitude_tolerance, interpolated between starts,
    and the common mode where it last comes back within cm_tolerance of its
    final value. The wake-up time is the later of the two.
    """
    time = measure._scale(time, "wake settling time")
    outp = measure._signal(outp, "wake settling outp")
    outn = measure._signal(outn, "wake settling outn")
    measure._same_length(time, outp, "wake settling outp")
    measure._same_length(time, outn, "wake settling outn")
    enable_time = measure._number(enable_time, "wake settling enable time")
    frequency = measure._number(frequency, "wake settling frequency", positive=True)
    cm_final = measure._number(cm_final, "wake settling cm_final")
    amplitude_final = measure._number(amplitude_final, "wake settling amplitude_final", positive=True)
    step = measure._number(step, "wake settling step", positive=True)
    amplitude_tolerance = measure._number(amplitude_tolerance, "wake settling amplitude tolerance", positive=True)
    cm_tolerance = measure._number(cm_tolerance, "wake settling cm tolerance", positive=True)
    if not time[0] <= enable_time < time[-1]:
        raise MeasureError(f"wake settling: enable time {enable_time:g} s is not inside the record")
    period = 1.0 / frequency

    # resample on a grid with a whole number of steps per period
    points = max(1, round(period / step))
    step = period / points
    grid = enable_time + step * np.arange(math.floor((time[-1] - enable_time) / step * (1 + 1e-12)) + 1)
    if grid.size <= points:
        raise MeasureError("wake settling: less than one period of record after the enable time")
    differential = np.interp(grid, time, outp - outn)

    # project every window at once from a running integral
    rotated = differential * np.exp(-2j * np.pi * frequency * (grid - enable_time))
    integral = np.concatenate([[0.0], np.cumsum((rotated[1:] + rotated[:-1]) / 2) * step])
    amplitude = 2.0 * np.abs(integral[points:] - integral[:-points]) / period
    starts = grid[:amplitude.size]

    # find the last miss of each figure
    amplitude_settled = measure._last_excursion(starts, np.abs(amplitude - amplitude_final),
                                                amplitude_tolerance * amplitude_final, enable_time,
                                                "wake settling amplitude")
    common_settled = measure._last_excursion(time, np.abs((outp + outn) / 2 - cm_final), cm_tolerance,
                                             enable_time, "wake settling common mode")
    wake = max(amplitude_settled, common_settled)

    # demand a settled tail
    if time[-1] - wake < settled_periods * period * (1 - 1e-9):
        raise MeasureError(f"wake settling: less than {settled_periods} periods of record after the settling point")
    return float((wake - enable_time) * 1e6)


def release_time(time, settle, enable_time, level):
    """Return the time in s of the last fall of settle through level after the enable time."""
    enable_time = measure._number(enable_time, "release enable time")
    return enable_time + 1e-6 * measure.release_time_us(time, settle, enable_time, level)


def first_rise(time, signal, after, level):
    """Return the time in s of the first rise of signal through level after the time given."""
    time = measure._scale(time, "rise time")
    signal = measure._signal(signal, "rise signal")
    measure._same_length(time, signal, "rise signal")
    after = measure._number(after, "rise start")
    level = measure._number(level, "rise level")
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"rise: start {after:g} s is not inside the record")
    if np.interp(after, time, signal) >= level:
        raise MeasureError(f"rise: signal is already at or above {level:g} at {after:g} s")
    rises = np.nonzero((signal[:-1] < level) & (signal[1:] >= level) & (time[1:] > after))[0]
    if rises.size == 0:
        raise MeasureError(f"rise: signal never rises through {level:g} after {after:g} s")
    index = rises[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(max(after, time[index] + fraction * (time[index + 1] - time[index])))


def recovery_time(time, signal, start, final, fraction=1 - math.exp(-1), average=1e-6):
    """Return the time in s from start until the mean of signal over average first reaches fraction of final.

    The mean runs over a sliding window centred on the returned time, which
    keeps the switching spikes of a supply lead from ending the search early.
    """
    time = measure._scale(time, "recovery time")
    signal = measure._signal(signal, "recovery signal")
    measure._same_length(time, signal, "recovery signal")
    start = measure._number(start, "recovery start")
    final = measure._number(final, "recovery final", positive=True)
    fraction = measure._number(fraction, "recovery fraction", positive=True)
    average = measure._number(average, "recovery average", positive=True)
    if fraction >= 1:
        raise MeasureError(f"recovery: fraction {fraction:g} must be below 1")
    if not time[0] <= start < time[-1] - average:
        raise MeasureError(f"recovery: start {start:g} s leaves less than one averaging window in the record")

    # slide the window in tenths of its width
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[:-1] + signal[1:]) / 2)])
    ends = start + average + np.arange(int(math.floor((time[-1] - start - average) / (average / 10))) + 1) * average / 10
    means = (np.interp(ends, time, integral) - np.interp(ends - average, time, integral)) / average
    reached = np.nonzero(means >= fraction * final)[0]
    if reached.size == 0:
        raise MeasureError(f"recovery: the mean never reaches {fraction:.3g} of {final:g}")
    return float(ends[reached[0]] - average / 2 - start)


def settling_constant(time, signal, start, final, tolerance):
    """Return the first-order time constant in s that settles like signal from start.

    The constant brings the level at start to within tolerance of final in the
    time that signal takes to stay within it.
    """
    time = measure._scale(time, "settling constant time")
    signal = measure._signal(signal, "settling constant signal")
    measure._same_length(time, signal, "settling constant signal")
    start = measure._number(start, "settling constant start")
    final = measure._number(final, "settling constant final")
    tolerance = measure._number(tolerance, "settling constant tolerance", positive=True)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"settling constant: start {start:g} s is not inside the record")
    initial = abs(float(np.interp(start, time, signal)) - final)
    if initial <= tolerance:
        raise MeasureError(f"settling constant: the signal starts within {tolerance:g} of final")
    settled = measure._last_excursion(time, np.abs(signal - final), tolerance, start, "settling constant")
    return float((settled - start) / math.log(initial / tolerance))
