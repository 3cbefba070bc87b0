"""Bench measurements"""

import math
import os
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
HALF_POWER_DB = 20.0 * math.log10(math.sqrt(0.5))
ELECTRODE_RESISTANCE = 2 * 10e3


class MeasureError(Exception):
    pass


def _signal(values, label, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label}: not numeric ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label}: holds nan or inf at index {int(np.argmin(np.isfinite(array)))}")
    if complex_ok and not np.any(array.imag):
        array = array.real
    return array


def _scale(values, label):
    array = _signal(values, label)
    if array.size < 2:
        raise MeasureError(f"{label}: needs at least 2 points, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{label}: not strictly increasing at index {int(np.argmin(np.diff(array) > 0))}")
    return array


def _same_length(scale, array, label):
    if array.size != scale.size:
        raise MeasureError(f"{label}: {array.size} points against {scale.size} on the scale")


def _number(value, label, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{label}: not finite ({number})")
    if positive and number <= 0:
        raise MeasureError(f"{label}: must be positive, got {number}")
    return number


def _window(time, start, stop, label):
    if stop <= start:
        raise MeasureError(f"{label}: window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{label}: window {start:g} to {stop:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, names):
    """Read a wrdata file (wr_singlescale, wr_vecnames); return the scale and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # parse the header
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    # A plot written whole ("wrdata file all") lists its scale once more as a vector.
    scale_copy = len(header) > 2 and header[1] == header[0] and header[0] not in header[2:]
    if header[0] in header[1:] and not scale_copy:
        raise MeasureError(f"{path}: scale '{header[0]}' repeats, so the file was written without wr_singlescale")

    # pair the real and imaginary columns
    # wrdata gives a complex vector two columns under the same name.
    columns = {}
    index = 2 if scale_copy else 1
    while index < len(header):
        key = header[index].lower()
        if key in columns:
            raise MeasureError(f"{path}: vector '{header[index]}' appears twice")
        if index + 1 < len(header) and header[index + 1] == header[index]:
            columns[key] = (index, index + 1)
            index += 2
        else:
            columns[key] = (index,)
            index += 1

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds nan or inf")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    table = np.array(rows)
    if scale_copy and not np.array_equal(table[:, 0], table[:, 1]):
        raise MeasureError(f"{path}: the second '{header[0]}' column differs from the scale")

    # drop the first of two rows at the same time
    # ngspice can write its last time point twice, and the later row is the one it kept.
    if header[0].lower() == "time" and len(table) > 1:
        table = table[np.append(table[1:, 0] != table[:-1, 0], True)]

    # pick the named columns
    selected = []
    for name in names:
        where = columns.get(name.lower())
        if where is None:
            raise MeasureError(f"{path}: no column '{name}' (has {', '.join(header[1:])})")
        if len(where) == 2:
            selected.append(table[:, where[0]] + 1j * table[:, where[1]])
        else:
            selected.append(table[:, where[0]])
    return table[:, 0], selected


def run_folder(arguments, index):
    """Return the run folder: the argument at index if given, else $SIGNOFF_DIR."""
    if len(arguments) > index:
        return Path(arguments[index])
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def corner_value(name):
    """Return a number that signoff sets for the corner, such as SIGNOFF_TEMP."""
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text[:40]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def table_names(path):
    """Return the vector names in the header of a wrdata file, scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    names = []
    for name in header:
        if not names or names[-1] != name:
            names.append(name)
    return names


def read_value(path, name):
    """Return the number in a line 'name = value' that ngspice's print wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip().lower() == name.lower():
            try:
                values.append(float(value))
            except ValueError:
                raise MeasureError(f"{path}: '{name}' is not a number: {value.strip()[:40]}") from None
    if len(values) != 1:
        raise MeasureError(f"{path}: expected one value of '{name}', found {len(values)}")
    if not math.isfinite(values[0]):
        raise MeasureError(f"{path}: '{name}' is not finite")
    return values[0]


def band(frequency, transfer):
    """Return peak gain (dB) and the lower and upper -3 dB frequencies (Hz)."""
    frequency = _scale(frequency, "band frequency")
    if frequency[0] <= 0:
        raise MeasureError("band frequency: must be positive for a log sweep")
    magnitude = np.abs(_signal(transfer, "band transfer", complex_ok=True))
    _same_length(frequency, magnitude, "band transfer")
    if np.any(magnitude <= 0):
        raise MeasureError("band transfer: zero magnitude")

    gain_db = 20 * np.log10(magnitude)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] + HALF_POWER_DB
    log_frequency = np.log10(frequency)

    # walk down from the peak on each side
    below = np.nonzero(gain_db[:peak] < level)[0]
    if below.size == 0:
        raise MeasureError(f"band: lower -3 dB edge is below the sweep start {frequency[0]:g} Hz")
    low = below[-1]
    above = np.nonzero(gain_db[peak:] < level)[0]
    if above.size == 0:
        raise MeasureError(f"band: upper -3 dB edge is above the sweep end {frequency[-1]:g} Hz")
    high = peak + above[0]

    # interpolate in log frequency
    lower = np.interp(level, gain_db[low:low + 2], log_frequency[low:low + 2])
    upper = np.interp(level, gain_db[high - 1:high + 1][::-1], log_frequency[high - 1:high + 1][::-1])
    return float(gain_db[peak]), float(10 ** lower), float(10 ** upper)


def stays_low(time, signal, start, level, label):
    """Fail when signal rises above level anywhere from start to the end of the record."""
    time = _scale(time, f"{label} time")
    signal = _signal(signal, label)
    _same_length(time, signal, label)
    start = _number(start, f"{label} start")
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"{label}: {start:g} s is not inside the record")
    high = np.nonzero((time >= start) & (signal > level))[0]
    if high.size:
        raise MeasureError(f"{label} is high at {time[high[0]] * 1e3:.4f} ms, after {start * 1e3:.4f} ms")


def input_capacitance(frequency, current, voltage, at):
    """Return the capacitance (F) of an input that draws current at voltage, at one frequency."""
    frequency = _scale(frequency, "input frequency")
    current = _signal(current, "input current", complex_ok=True)
    voltage = _signal(voltage, "input voltage", complex_ok=True)
    _same_length(frequency, current, "input current")
    _same_length(frequency, voltage, "input voltage")
    at = _number(at, "input frequency", positive=True)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"input capacitance: {at:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(voltage == 0):
        raise MeasureError("input capacitance: zero input voltage")

    # interpolate the admittance's imaginary part in log frequency
    susceptance = np.imag(current / voltage)
    value = float(np.interp(np.log10(at), np.log10(frequency), susceptance)) / (2 * math.pi * at)
    if value <= 0:
        raise MeasureError(f"input capacitance: the input is not capacitive at {at:g} Hz")
    return value


def tone_amplitude(time, signal, frequency, start, stop, points_per_period=256, others=()):
    """Return the peak amplitude of a tone, fitted over whole periods from start.

    Tones at the frequencies in others are fitted beside it, so that a second
    tone cannot leak into the amplitude through the drift term.
    """
    time = _scale(time, "tone time")
    signal = _signal(signal, "tone signal")
    _same_length(time, signal, "tone signal")
    frequency = _number(frequency, "tone frequency", positive=True)
    start = _number(start, "tone window start")
    stop = _number(stop, "tone window stop")
    others = [_number(other, "other tone frequency", positive=True) for other in others]
    if any(abs(other - frequency) < 1e-9 * frequency for other in others):
        raise MeasureError("tone: another tone has the measured frequency")
    _window(time, start, stop, "tone")

    # fit whole periods only
    # The small allowance keeps a window of exactly N periods from losing one to rounding.
    periods = int(math.floor((stop - start) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"tone: window {stop - start:g} s is shorter than one period {1 / frequency:g} s")
    count = periods * points_per_period
    grid = start + np.arange(count) * (periods / frequency / count)
    samples = np.interp(grid, time, signal)

    # fit offset, drift, both quadratures and the other tones
    # The drift term keeps a slowly settling baseline out of the tone.
    columns = [np.ones(count), grid - start]
    for tone in [frequency] + others:
        phase = 2 * np.pi * tone * (grid - start)
        columns += [np.cos(phase), np.sin(phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def harmonic_distortion(time, signal, frequency, start, stop, harmonics=5):
    """Return the total harmonic distortion of a tone, harmonics 2 to harmonics, as a ratio."""
    if not isinstance(harmonics, int) or harmonics < 2:
        raise MeasureError(f"distortion: harmonics must be an integer of at least 2, not {harmonics!r}")
    tones = [frequency * order for order in range(1, harmonics + 1)]

    # fit every harmonic beside the others
    amplitudes = [tone_amplitude(time, signal, tone, start, stop, others=[other for other in tones if other != tone])
                  for tone in tones]
    if amplitudes[0] <= 0:
        raise MeasureError("distortion: no fundamental found")
    return float(math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0])


def _last_excursion(time, deviation, tolerance, start, label):
    """Return the time after start at which deviation last comes back inside tolerance."""
    outside = deviation > tolerance
    if outside[-1]:
        raise MeasureError(f"{label}: still outside {tolerance:g} at the end of the record ({time[-1]:g} s)")
    late = np.nonzero(outside[:-1] & (time[1:] > start))[0]
    if late.size == 0:
        return start
    last = late[-1]
    fraction = (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1])
    return max(start, float(time[last] + fraction * (time[last + 1] - time[last])))


def _peak_to_peak(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    values = np.concatenate([signal[inside], ends])
    return float(values.max() - values.min())


def _wake_inputs(time, outp, outn, enable_time, cm_final, pp_final, label):
    time = _scale(time, f"{label} time")
    outp = _signal(outp, f"{label} outp")
    outn = _signal(outn, f"{label} outn")
    _same_length(time, outp, f"{label} outp")
    _same_length(time, outn, f"{label} outn")
    enable_time = _number(enable_time, f"{label} enable time")
    if not time[0] <= enable_time < time[-1]:
        raise MeasureError(f"{label}: enable time {enable_time:g} s is not inside the record")
    _number(cm_final, f"{label} cm_final")
    _number(pp_final, f"{label} pp_final", positive=True)
    return time, outp - outn, (outp + outn) / 2, enable_time


def _input_cycles(time, vin, enable_time, label):
    """Return the rising zero crossings of the input after the enable time."""
    vin = _signal(vin, f"{label} vin")
    _same_length(time, vin, f"{label} vin")

    # A tone that starts from a flat zero crosses on the segment that holds the enable edge,
    # so that crossing is clamped to the edge rather than dropped.
    rising = np.nonzero((vin[:-1] <= 0) & (vin[1:] > 0) & (time[1:] > enable_time))[0]
    crossings = time[rising] - vin[rising] * (time[rising + 1] - time[rising]) / (vin[rising + 1] - vin[rising])
    return np.maximum(crossings, enable_time)


def wake_time_us(time, vin, outp, outn, enable_time, cm_final, pp_final,
                 pp_tolerance=0.05, cm_tolerance=0.010, settled_cycles=3):
    """Return the wake-up time in us, judged cycle by cycle of the input tone."""
    time, differential, common, enable_time = _wake_inputs(
        time, outp, outn, enable_time, cm_final, pp_final, "wake")
    crossings = _input_cycles(time, vin, enable_time, "wake")
    if crossings.size < settled_cycles + 1:
        raise MeasureError(f"wake: {max(crossings.size - 1, 0)} complete input cycles after enable, "
                           f"need at least {settled_cycles}")

    # judge each complete cycle
    misses = [
        abs(_peak_to_peak(time, differential, begin, end) - pp_final) > pp_tolerance * pp_final
        for begin, end in zip(crossings[:-1], crossings[1:])
    ]
    if misses[-1]:
        raise MeasureError("wake: the last complete cycle still misses the final peak-to-peak")
    missed = [index for index, miss in enumerate(misses) if miss]
    amplitude_time = crossings[missed[-1] + 1] if missed else crossings[0]

    # find the end of the last common-mode excursion
    cm_time = _last_excursion(time, np.abs(common - cm_final), cm_tolerance, enable_time, "wake common mode")

    # demand a settled tail
    wake = max(amplitude_time, cm_time)
    tail = np.count_nonzero(crossings[:-1] >= wake)
    if tail < settled_cycles:
        raise MeasureError(f"wake: {tail} complete cycles after the settling point, need {settled_cycles}")
    return float((wake - enable_time) * 1e6)


def wake_time_windows_us(time, outp, outn, enable_time, cm_final, pp_final, frequency,
                         step=5e-6, pp_tolerance=0.05, cm_tolerance=0.010, settled_cycles=3):
    """Return the wake-up time in us, judged on one-period windows started every step."""
    time, differential, common, enable_time = _wake_inputs(
        time, outp, outn, enable_time, cm_final, pp_final, "wake windows")
    frequency = _number(frequency, "wake windows frequency", positive=True)
    step = _number(step, "wake windows step", positive=True)
    period = 1 / frequency

    # judge every window that fits
    count = int(math.floor((time[-1] - enable_time - period) / step)) + 1
    if count < 1:
        raise MeasureError("wake windows: the record is shorter than one period after enable")
    starts = enable_time + step * np.arange(count)
    misses = np.array([
        abs(_peak_to_peak(time, differential, begin, begin + period) - pp_final) > pp_tolerance * pp_final
        for begin in starts
    ])
    if misses[-1]:
        raise MeasureError("wake windows: the last window still misses the final peak-to-peak")
    missed = np.nonzero(misses)[0]
    amplitude_time = starts[missed[-1] + 1] if missed.size else starts[0]

    # combine with the common mode
    cm_time = _last_excursion(time, np.abs(common - cm_final), cm_tolerance, enable_time,
                              "wake windows common mode")
    wake = max(amplitude_time, cm_time)
    if time[-1] - wake < settled_cycles * period:
        raise MeasureError(f"wake windows: less than {settled_cycles} periods of record after the settling point")
    return float((wake - enable_time) * 1e6)


def release_cycle_error(time, vin, outp, outn, enable_time, pp_final, release_time):
    """Return the relative peak-to-peak error of the input cycle that holds the release time."""
    time, differential, _, enable_time = _wake_inputs(
        time, outp, outn, enable_time, 0.0, pp_final, "release cycle")
    crossings = _input_cycles(time, vin, enable_time, "release cycle")
    release_time = _number(release_time, "release cycle release time")

    # find the complete cycle around the release
    holding = np.nonzero((crossings[:-1] <= release_time) & (crossings[1:] > release_time))[0]
    if holding.size == 0:
        raise MeasureError(f"release cycle: {release_time:g} s lies in no complete input cycle after enable")
    begin, end = crossings[holding[0]], crossings[holding[0] + 1]
    return float((_peak_to_peak(time, differential, begin, end) - pp_final) / pp_final)


def release_time_us(time, settle, enable_edge, level):
    """Return the time in us from the enable edge to the last fall of settle through level."""
    time = _scale(time, "release time")
    settle = _signal(settle, "release settle")
    _same_length(time, settle, "release settle")
    enable_edge = _number(enable_edge, "release enable edge")
    level = _number(level, "release level", positive=True)
    if not time[0] <= enable_edge < time[-1]:
        raise MeasureError(f"release: enable edge {enable_edge:g} s is not inside the record")
    if settle[-1] >= level:
        raise MeasureError(f"release: settle is still above {level:g} V at the end of the record ({time[-1]:g} s)")

    # interpolate the last falling crossing
    # A settle that rises again after a fall is judged by its last release, which ends fast-settle.
    falls = np.nonzero((settle[:-1] >= level) & (settle[1:] < level) & (time[1:] > enable_edge))[0]
    if falls.size == 0:
        raise MeasureError(f"release: settle never falls through {level:g} V after the enable edge")
    last = falls[-1]
    fraction = (settle[last] - level) / (settle[last] - settle[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    if crossing <= enable_edge:
        raise MeasureError("release: settle falls across the enable edge, not after it")
    return float((crossing - enable_edge) * 1e6)


def tian_loop_gain(v_run1, i_run2):
    """Return the loop gain T from the two AC runs of Tian's method."""
    # The probe is a 0 V source "Vi x y" with its positive terminal on the driving side x
    # and an AC current source "Ii 0 x" that pushes current into x. Run 1 has Vi at 1 and
    # Ii at 0, run 2 the reverse. v_run1 is v(x) of run 1, i_run2 is i(Vi) of run 2 (the
    # current from x through Vi to y). Then T = (v1 - i2) / (1 - v1 + i2).
    voltage = _signal(v_run1, "tian v_run1", complex_ok=True)
    current = _signal(i_run2, "tian i_run2", complex_ok=True)
    if voltage.size != current.size:
        raise MeasureError(f"tian: run 1 has {voltage.size} points, run 2 has {current.size}")
    denominator = 1 - voltage + current
    if np.any(denominator == 0):
        raise MeasureError("tian: the loop gain is infinite at some frequency")
    return (voltage - current) / denominator


def phase_margin(frequency, loop_gain):
    """Return the worst phase margin (deg) and its unity-gain frequency (Hz)."""
    frequency = _scale(frequency, "phase margin frequency")
    if frequency[0] <= 0:
        raise MeasureError("phase margin frequency: must be positive for a log sweep")
    loop_gain = _signal(loop_gain, "phase margin loop gain", complex_ok=True).astype(complex)
    _same_length(frequency, loop_gain, "phase margin loop gain")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("phase margin loop gain: zero magnitude")
    if magnitude[0] < 1:
        raise MeasureError(f"phase margin: |T| is {magnitude[0]:.3g} at the lowest frequency, below 1")
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    falls = np.nonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("phase margin: |T| never falls through 1 inside the sweep")
    if magnitude[-1] >= 1:
        raise MeasureError(f"phase margin: |T| is {magnitude[-1]:.3g} at the highest frequency, "
                           "so a crossing may lie beyond the sweep")

    # interpolate each downward crossing of |T| = 1
    results = []
    for index in falls:
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        results.append((180.0 + angle, 10 ** crossing))
    margin, unity = min(results)
    return float(margin), float(unity)


def _square_density_at(frequency, square, target):
    index = int(np.searchsorted(frequency, target))
    if frequency[index] == target:
        return square[index]
    low, high = index - 1, index
    weight = math.log(target / frequency[low]) / math.log(frequency[high] / frequency[low])
    return math.exp(math.log(square[low]) + weight * math.log(square[high] / square[low]))


def integrate_noise(frequency, density, f_low, f_high):
    """Return the rms value of a noise density (V/sqrt(Hz)) over f_low to f_high."""
    frequency = _scale(frequency, "noise frequency")
    density = _signal(density, "noise density")
    _same_length(frequency, density, "noise density")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise MeasureError("noise: frequencies and densities must be positive")
    f_low = _number(f_low, "noise f_low", positive=True)
    f_high = _number(f_high, "noise f_high", positive=True)
    _window(frequency, f_low, f_high, "noise band")

    # interpolate the band ends in log-log
    square = density ** 2
    inside = (frequency > f_low) & (frequency < f_high)
    grid = np.concatenate([[f_low], frequency[inside], [f_high]])
    values = np.concatenate([[_square_density_at(frequency, square, f_low)], square[inside],
                             [_square_density_at(frequency, square, f_high)]])

    # integrate the squared density
    power = np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2)
    return float(math.sqrt(power))


def flicker_split(input_density, output_density, flicker_densities):
    """Return the flicker and thermal parts of an input noise density (V/sqrt(Hz)).

    The flicker part is the sum of the devices' 1/f output densities, referred to the
    input by the same gain as the total; the thermal part is what remains.
    """
    input_density = _signal(input_density, "noise input density")
    output_density = _signal(output_density, "noise output density")
    _same_length(input_density, output_density, "noise output density")
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise MeasureError("noise split: densities must be positive")
    if len(flicker_densities) == 0:
        raise MeasureError("noise split: no flicker densities")
    flicker_output = np.zeros_like(output_density)
    for index, density in enumerate(flicker_densities):
        density = _signal(density, f"noise flicker density {index}")
        _same_length(output_density, density, f"noise flicker density {index}")
        if np.any(density < 0):
            raise MeasureError(f"noise split: flicker density {index} is negative")
        flicker_output += np.square(density)
    if np.any(flicker_output > np.square(output_density) * (1 + 1e-9)):
        raise MeasureError("noise split: the flicker part exceeds the total")
    gain_square = np.square(output_density) / np.square(input_density)
    flicker = np.sqrt(flicker_output / gain_square)
    thermal = np.sqrt(np.clip(np.square(input_density) - np.square(flicker), 0, None))
    return flicker, thermal


def noise_efficiency_factor(vn_rms, supply_current, temperature_c, f_low, f_high):
    """Return the NEF for an input noise vn_rms (V) at a total supply current (A)."""
    vn_rms = _number(vn_rms, "nef vn_rms", positive=True)
    supply_current = _number(supply_current, "nef supply current", positive=True)
    kelvin = _number(temperature_c, "nef temperature") + 273.15
    f_low = _number(f_low, "nef f_low")
    f_high = _number(f_high, "nef f_high")
    bandwidth = f_high - f_low
    if bandwidth <= 0:
        raise MeasureError(f"nef: band {f_low:g} to {f_high:g} Hz is empty")
    thermal_voltage = BOLTZMANN * kelvin / ELECTRON_CHARGE
    return vn_rms * math.sqrt(2 * supply_current / (math.pi * thermal_voltage * 4 * BOLTZMANN * kelvin * bandwidth))


def with_electrode_noise(vn_rms, temperature_c, f_low, f_high, resistance=ELECTRODE_RESISTANCE):
    """Return vn_rms combined with the thermal noise of the electrode resistors."""
    vn_rms = _number(vn_rms, "electrode vn_rms", positive=True)
    kelvin = _number(temperature_c, "electrode temperature") + 273.15
    resistance = _number(resistance, "electrode resistance", positive=True)
    f_low = _number(f_low, "electrode f_low")
    f_high = _number(f_high, "electrode f_high")
    bandwidth = f_high - f_low
    if bandwidth <= 0:
        raise MeasureError(f"electrode: band {f_low:g} to {f_high:g} Hz is empty")
    return math.sqrt(vn_rms ** 2 + 4 * BOLTZMANN * kelvin * resistance * bandwidth)


def time_average(time, signal, start, stop):
    """Return the time-weighted mean of signal from start to stop."""
    time = _scale(time, "average time")
    signal = _signal(signal, "average signal")
    _same_length(time, signal, "average signal")
    start = _number(start, "average start")
    stop = _number(stop, "average stop")
    _window(time, start, stop, "average")

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2) / (stop - start))


def settling_time(time, signals, finals, tolerances, start, settled_tail):
    """Return the time after start until every signal stays within its tolerance."""
    time = _scale(time, "settling time")
    start = _number(start, "settling start")
    settled_tail = _number(settled_tail, "settling tail", positive=True)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"settling: start {start:g} s is not inside the record")
    if len(signals) == 0 or not len(signals) == len(finals) == len(tolerances):
        raise MeasureError("settling: signals, finals and tolerances must be non-empty and of equal count")

    latest = start
    for index, (signal, final, tolerance) in enumerate(zip(signals, finals, tolerances)):
        label = f"settling signal {index}"
        signal = _signal(signal, label)
        _same_length(time, signal, label)
        deviation = np.abs(signal - _number(final, f"{label} final"))
        tolerance = _number(tolerance, f"{label} tolerance", positive=True)
        latest = max(latest, _last_excursion(time, deviation, tolerance, start, label))

    if time[-1] - latest < settled_tail:
        raise MeasureError(f"settling: only {time[-1] - latest:g} s of settled record, need {settled_tail:g} s")
    return float(latest - start)


def cmrr_db(differential_gain, common_gain):
    """Return 20 log10(|Adm| / |Acm|)."""
    magnitudes = []
    for value, label in ((differential_gain, "cmrr differential gain"), (common_gain, "cmrr common gain")):
        if isinstance(value, complex) or np.iscomplexobj(value):
            number = complex(value)
            if not (math.isfinite(number.real) and math.isfinite(number.imag)):
                raise MeasureError(f"{label}: not finite ({number})")
            magnitude = abs(number)
            if magnitude == 0:
                raise MeasureError(f"{label}: zero magnitude")
        else:
            magnitude = _number(value, label, positive=True)
        magnitudes.append(magnitude)
    return 20 * math.log10(magnitudes[0] / magnitudes[1])


def worst_against_limits(values, minimum=None, maximum=None):
    """Return the index of the value nearest to, or furthest beyond, its limits."""
    values = _signal(values, "worst values")
    if minimum is None and maximum is None:
        raise MeasureError("worst: no limit given")
    margins = np.full(values.shape, np.inf)
    if minimum is not None:
        margins = np.minimum(margins, values - _number(minimum, "worst minimum"))
    if maximum is not None:
        margins = np.minimum(margins, _number(maximum, "worst maximum") - values)
    return int(np.argmin(margins))


def largest_magnitude(values):
    """Return the index of the value of largest magnitude, either sign."""
    values = _signal(values, "largest values")
    return int(np.argmax(np.abs(values)))
