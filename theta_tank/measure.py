import numpy as np

from theta_tank.waveform import MIN_POINTS, MeasurementError

# windows after the enable edge
FINAL_START = 180e-9
FINAL_STOP = 200e-9
SETTLE_START = 100e-9
SETTLE_WIDTH = 10e-9
SETTLE_STEP = 2.5e-9

# windows from enable on, while the swing grows
GROWTH_WIDTH = 2e-9
GROWTH_SHARE = 0.5
SETTLE_BAND = 1e6

# Crossings of a tone are counted with a hysteresis of this share of its
# peak-to-peak, so that noise near zero cannot add a cycle.
HYSTERESIS = 0.05

# spectra away from the carrier
CARRIER_BAND = (1.5e9, 3.5e9)
HARMONIC_SPAN = 0.25e9
LOWEST_MODE = 5e9
POINTS_PER_MODE_PERIOD = 5

# Rising crossings more often than this, in a window of the growth, are noise before the
# tank's tone has grown, not the tone.
NOISE_FREQUENCY = 10e9

# With no step above 1/20 of a period the cubic crossing fit is within 0.05 MHz
# in a 10 ns window at 2.4 GHz, even with a third harmonic of 12%.
MIN_SAMPLES_PER_PERIOD = 20


def format_ns(value):
    return f"{value * 1e9:.3f} ns"


def rising_crossings(time, signal, level=0.0, hysteresis=0.0):
    """Times at which signal rises through level.

    Each crossing is the root of a cubic through the two samples around it and
    one more on each side. After a crossing the signal must fall below
    level - hysteresis before the next one counts.
    """
    shifted = signal - level
    if time.size < MIN_POINTS:
        raise MeasurementError(f"{time.size} samples, at least {MIN_POINTS} needed")

    # candidates and hysteresis
    index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    positions = np.arange(shifted.size)
    last_low = np.maximum.accumulate(np.where(shifted < -hysteresis, positions, -1))
    previous = np.concatenate(([-1], index[:-1]))
    index = index[last_low[index] > previous]
    if index.size == 0:
        return np.empty(0)

    # cubic through four samples, in units of the step at the crossing
    first = np.clip(index - 1, 0, time.size - 4)
    points = first[:, None] + np.arange(4)
    step = time[index + 1] - time[index]
    x = (time[points] - time[index][:, None]) / step[:, None]
    vandermonde = x[:, :, None] ** np.arange(4)
    coefficients = np.linalg.solve(vandermonde, shifted[points][:, :, None])[:, :, 0]

    # bisection on [0, 1], where the cubic goes from below zero to zero or above
    low = np.zeros(index.size)
    high = np.ones(index.size)
    for _ in range(40):
        middle = 0.5 * (low + high)
        below = (middle[:, None] ** np.arange(4) * coefficients).sum(axis=1) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return time[index] + 0.5 * (low + high) * step


def window(time, signal, start, stop):
    """Samples with start <= time <= stop; the run must cover the window."""
    if not start < stop:
        raise MeasurementError(f"empty window {format_ns(start)} to {format_ns(stop)}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {format_ns(start)} to {format_ns(stop)} lies outside the run "
            f"({format_ns(time[0])} to {format_ns(time[-1])})")
    inside = (time >= start) & (time <= stop)
    return time[inside], signal[inside]


def tone_crossings(time, signal, start, stop, required=True):
    """Rising zero crossings of an oscillation in a window, at least two.

    With required false, a window with fewer than two crossings, or with crossings
    more often than NOISE_FREQUENCY, gives an empty array.
    """
    time, signal = window(time, signal, start, stop)
    crossings = rising_crossings(time, signal, 0.0, HYSTERESIS * np.ptp(signal))
    if crossings.size < 2 and not required:
        return np.empty(0)
    if not required and (crossings.size - 1) / (crossings[-1] - crossings[0]) > NOISE_FREQUENCY:
        return np.empty(0)
    if crossings.size < 2:
        raise MeasurementError(
            f"{crossings.size} rising zero crossings in {format_ns(start)} to {format_ns(stop)}, "
            "at least 2 needed")

    # coarse sampling
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    largest = np.diff(time).max()
    if largest > period / MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(
            f"time step of {largest * 1e12:.1f} ps in {format_ns(start)} to {format_ns(stop)} is coarser "
            f"than 1/{MIN_SAMPLES_PER_PERIOD} of the {period * 1e12:.1f} ps period")
    return crossings


def frequency(time, signal, start, stop):
    """Mean frequency from the rising zero crossings in [start, stop], in Hz."""
    crossings = tone_crossings(time, signal, start, stop)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_amplitudes(time, signal, start, stop):
    """Half the peak-to-peak of each whole cycle in [start, stop]."""
    crossings = tone_crossings(time, signal, start, stop)
    bounds = np.searchsorted(time, crossings)
    signal = signal[:bounds[-1]]
    peak_to_peak = (np.maximum.reduceat(signal, bounds[:-1])
                    - np.minimum.reduceat(signal, bounds[:-1]))
    return 0.5 * peak_to_peak


def amplitude(time, signal, start, stop):
    """Mean over the whole cycles in [start, stop] of half the cycle's peak-to-peak."""
    return cycle_amplitudes(time, signal, start, stop).mean()


def time_average(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop], for an uneven time step."""
    inner_time, inner_signal = window(time, signal, start, stop)
    edges = np.interp([start, stop], time, signal)
    grid = np.concatenate(([start], inner_time, [stop]))
    values = np.concatenate(([edges[0]], inner_signal, [edges[1]]))
    return np.trapezoid(values, grid) / (stop - start)


def enable_time(time, enable):
    """First rising crossing of enable through half its final level."""
    final = enable[-1]
    crossings = rising_crossings(time, enable, 0.5 * final)
    if final <= 0 or crossings.size == 0:
        raise MeasurementError(f"no rising enable edge (final level {final:.4g})")
    return crossings[0]


def step_time(time, signal, start=None):
    """Midpoint crossing of a single step in either direction.

    The step runs from the level at start (default the first sample) to the
    final level, and must be crossed exactly once after start.
    """
    if start is not None:
        time, signal = window(time, signal, start, time[-1])
    initial, final = signal[0], signal[-1]

    # a change of less than a tenth of the levels is drift, not a step
    if final == initial or abs(final - initial) < 0.1 * max(abs(initial), abs(final)):
        raise MeasurementError(f"no step: level goes from {initial:.4g} to {final:.4g}")

    # a falling step is a rising one of the negated signal
    sign = 1.0 if final > initial else -1.0
    level = 0.5 * (initial + final)
    hysteresis = 0.25 * abs(final - initial)
    crossings = rising_crossings(time, sign * signal, sign * level, hysteresis)
    if crossings.size != 1:
        raise MeasurementError(
            f"{crossings.size} crossings of the step midpoint {level:.4g}, expected 1")
    return crossings[0]


def final_window(t_enable):
    return t_enable + FINAL_START, t_enable + FINAL_STOP


def settle_windows(t_enable):
    """The 10 ns windows from 100 ns after enable, 2.5 ns apart, that end by 200 ns."""
    count = int(round((FINAL_STOP - SETTLE_START - SETTLE_WIDTH) / SETTLE_STEP)) + 1
    starts = t_enable + SETTLE_START + SETTLE_STEP * np.arange(count)
    return [(start, start + SETTLE_WIDTH) for start in starts]


def frequency_error(time, signal, t_enable):
    """Largest |f(window) - f_final| over the settle windows, in Hz."""
    final = frequency(time, signal, *final_window(t_enable))
    return max(abs(frequency(time, signal, *span) - final)
               for span in settle_windows(t_enable))


def amplitude_share(time, signal, t_enable):
    """Smallest amplitude(window) / amplitude_final over the settle windows, in percent."""
    final = amplitude(time, signal, *final_window(t_enable))
    if final <= 0:
        raise MeasurementError("no oscillation in the final window")
    return min(100.0 * amplitude(time, signal, *span) / final
               for span in settle_windows(t_enable))


def growth_windows(t_enable):
    """Back-to-back 2 ns windows from the enable edge to the start of the final window."""
    count = int(round(FINAL_START / GROWTH_WIDTH))
    starts = t_enable + GROWTH_WIDTH * np.arange(count)
    return [(start, start + GROWTH_WIDTH) for start in starts]


def growth_track(time, signal, t_enable):
    """Frequency, mean amplitude and smallest cycle amplitude of each growth window.

    A window with fewer than two rising crossings, or with noise in place of a
    tone, has no frequency (nan) and no amplitude (0). Returns the window ends, frequencies, amplitudes and
    smallest cycle amplitudes.
    """
    ends, frequencies, amplitudes, smallest = [], [], [], []
    for start, stop in growth_windows(t_enable):
        crossings = tone_crossings(time, signal, start, stop, required=False)
        ends.append(stop)
        if crossings.size == 0:
            frequencies.append(np.nan)
            amplitudes.append(0.0)
            smallest.append(0.0)
            continue
        frequencies.append((crossings.size - 1) / (crossings[-1] - crossings[0]))
        cycles = cycle_amplitudes(time, signal, start, stop)
        amplitudes.append(cycles.mean())
        smallest.append(cycles.min())
    return np.array(ends), np.array(frequencies), np.array(amplitudes), np.array(smallest)


def settle_time(time, signal, t_enable):
    """Time from enable to the end of the last growth window more than 1 MHz from final.

    A window without a frequency counts as more than 1 MHz away. Returns 0 when
    every window is within 1 MHz.
    """
    final = frequency(time, signal, *final_window(t_enable))
    ends, frequencies, _, _ = growth_track(time, signal, t_enable)
    outside = ~(np.abs(frequencies - final) <= SETTLE_BAND)
    if not outside.any():
        return 0.0
    return ends[np.flatnonzero(outside)[-1]] - t_enable


def growth_error(time, signal, t_enable):
    """Largest |f(window) - f_final| over the growth windows from the first one
    whose every cycle passes half the final amplitude, in Hz.

    The smallest cycle decides, so that a window which straddles the pass does
    not count, wherever the 2 ns grid falls against the growth.
    """
    start, stop = final_window(t_enable)
    final = frequency(time, signal, start, stop)
    final_amplitude = amplitude(time, signal, start, stop)
    _, frequencies, _, smallest = growth_track(time, signal, t_enable)
    grown = np.flatnonzero(smallest >= GROWTH_SHARE * final_amplitude)
    if grown.size == 0:
        raise MeasurementError(
            f"the amplitude never reaches {GROWTH_SHARE:.0%} of final before the final window")
    return np.abs(frequencies[grown[0]:] - final).max()


def spectrum(time, signal, start, stop, step):
    """Frequencies and Hann-windowed line amplitudes of signal over [start, stop], resampled at step."""
    largest = np.diff(window(time, signal, start, stop)[0]).max()
    if largest > 1.01 * step:
        raise MeasurementError(f"a time step of {largest * 1e12:.3g} ps in the window, "
                               f"the spectrum needs at most {step * 1e12:.3g} ps")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    hann = np.hanning(grid.size)
    return np.fft.rfftfreq(grid.size, step), 2 * np.abs(np.fft.rfft(samples * hann)) / hann.sum()


def off_carrier(time, signal, start, stop, step):
    """Frequency and level in dBc of the strongest line above LOWEST_MODE that is no harmonic
    of the carrier, up to the frequency that step resolves with POINTS_PER_MODE_PERIOD points."""
    frequencies, amplitudes = spectrum(time, signal, start, stop, step)
    carrier_band = (frequencies >= CARRIER_BAND[0]) & (frequencies <= CARRIER_BAND[1])
    if not carrier_band.any():
        raise MeasurementError("the window is too short to resolve the carrier band")
    carrier_index = np.flatnonzero(carrier_band)[np.argmax(amplitudes[carrier_band])]
    carrier, level = frequencies[carrier_index], amplitudes[carrier_index]
    if level <= 0:
        raise MeasurementError("no carrier in the window")

    order = np.rint(frequencies / carrier)
    harmonic = np.abs(frequencies - order * carrier) <= HARMONIC_SPAN
    searched = ((frequencies >= LOWEST_MODE) & (frequencies <= 1 / (POINTS_PER_MODE_PERIOD * step))
                & ~harmonic)
    if not searched.any():
        raise MeasurementError("no frequency searched away from the carrier")
    index = np.flatnonzero(searched)[np.argmax(amplitudes[searched])]
    return frequencies[index], 20 * np.log10(max(amplitudes[index] / level, 1e-30))
