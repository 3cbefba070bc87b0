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


def _window_deviation(time, signal, final, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return float(np.max(np.abs(np.concatenate([signal[inside], ends]) - final)))


def tone_projection(time, signal, frequency, start, points=256):
    """Return the amplitude of the tone at frequency over the one period from start."""
    time = measure._scale(time, "projection time")
    signal = measure._signal(signal, "projection signal")
    measure._same_length(time, signal, "projection signal")
    frequency = measure._number(frequency, "projection frequency", positive=True)
    start = measure._number(start, "projection start")
    measure._window(time, start, start + 1.0 / frequency, "projection")
    return float(_projection(time, signal, frequency, start, points))


def tail_finals(time, outp, outn, frequency):
    """Return the common mode and tone amplitude over the last whole period of a record."""
    time = measure._scale(time, "tail time")
    outp = measure._signal(outp, "tail outp")
    outn = measure._signal(outn, "tail outn")
    measure._same_length(time, outp, "tail outp")
    measure._same_length(time, outn, "tail outn")
    frequency = measure._number(frequency, "tail frequency", positive=True)
    start = time[-1] - 1.0 / frequency
    measure._window(time, start, time[-1], "tail")
    common = measure.time_average(time, (outp + outn) / 2, start, time[-1])
    amplitude = _projection(time, outp - outn, frequency, start, 256)
    return float(common), float(amplitude)


def wake_projection_us(time, outp, outn, enable_time, release_time, frequency, cm_final, amplitude_final,
                       step=5e-6, amplitude_tolerance=0.05, cm_tolerance=0.010, settled_periods=3, points=256):
    """Return the wake-up time in us, judged on one-period windows started every step.

    Windows start on a grid from the enable time, and only those that start at or
    after the release of settle are judged. A window passes when the tone's
    amplitude, projected on sine and cosine, is within amplitude_tolerance of its
    final value and the common mode stays within cm_tolerance of its final value
    over the whole window. The wake-up time is the start of the first window from
    which every later one passes.
    """
    time = measure._scale(time, "wake projection time")
    outp = measure._signal(outp, "wake projection outp")
    outn = measure._signal(outn, "wake projection outn")
    measure._same_length(time, outp, "wake projection outp")
    measure._same_length(time, outn, "wake projection outn")
    enable_time = measure._number(enable_time, "wake projection enable time")
    release_time = measure._number(release_time, "wake projection release time")
    frequency = measure._number(frequency, "wake projection frequency", positive=True)
    cm_final = measure._number(cm_final, "wake projection cm_final")
    amplitude_final = measure._number(amplitude_final, "wake projection amplitude_final", positive=True)
    step = measure._number(step, "wake projection step", positive=True)
    if not time[0] <= enable_time < time[-1]:
        raise MeasureError(f"wake projection: enable time {enable_time:g} s is not inside the record")
    if not enable_time <= release_time < time[-1]:
        raise MeasureError(f"wake projection: release time {release_time:g} s is not between the enable "
                           f"time and the end of the record")
    period = 1.0 / frequency
    differential = outp - outn
    common = (outp + outn) / 2

    # place the windows on the grid from the first one after the release
    # The small allowance keeps a release that falls exactly on the grid from losing its window.
    first = math.ceil((release_time - enable_time) / step - 1e-9)
    last = math.floor((time[-1] - enable_time - period) / step + 1e-9)
    if last < first:
        raise MeasureError("wake projection: no whole period of record after the release")
    starts = enable_time + step * np.arange(first, last + 1)

    # judge every window
    misses = []
    for start in starts:
        amplitude = _projection(time, differential, frequency, start, points)
        deviation = _window_deviation(time, common, cm_final, start, start + period)
        misses.append(abs(amplitude - amplitude_final) > amplitude_tolerance * amplitude_final
                      or deviation > cm_tolerance)
    if misses[-1]:
        raise MeasureError("wake projection: the last window still misses the final amplitude or common mode")
    missed = np.nonzero(misses)[0]
    wake = starts[missed[-1] + 1] if missed.size else starts[0]

    # demand a settled tail
    if time[-1] - wake < settled_periods * period * (1 - 1e-9):
        raise MeasureError(f"wake projection: less than {settled_periods} periods of record after the settling point")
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
