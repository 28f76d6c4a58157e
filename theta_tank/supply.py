import numpy as np

from theta_tank.measure import format_ns, frequency, rising_crossings, step_time, time_average, window
from theta_tank.waveform import MeasurementError, read_waveform, run_post, signoff_dir

COLUMNS = ["tank", "en", "vddpin", "tap1", "tap2", "tap3"]
TAPS = ["tap1", "tap2", "tap3"]
WINDOW = 20e-9

# The window before the step starts at least this long after enable, where the frequency
# is within 0.03 MHz of final at every corner (enable bench).
SETTLED = 40e-9

# The window after the step starts this long after it, so that the varactor gate nodes have
# recovered from the step coupled through the tank (time constant about 11 ns at the slow
# corner, with 0.6 MHz/V of it left at 64 ns) while the divider taps, with time constants of
# tens of microseconds, have not moved yet.
RECOVERY = 70e-9

# The excursion is read over windows of this length, sliding by this much from the step on.
# They are placed from the measured step, so that the figure follows the circuit and not
# the run's time grid.
EXCURSION_WINDOW = 10e-9
EXCURSION_SLIDE = 1e-9

# A tap is settled when what remains of its change is below this share of the change.
TAP_RESIDUAL = 0.01

# The window before the step ends this long before the middle of its edge, and the last
# excursion window as long before enable falls.
EDGE = 1e-9

# The step is looked for from this long after enable, once vddpin has dropped by the enabled
# supply current through the source resistance.
LOADED = 20e-9

# A smaller step is lost in the ripple of vddpin.
MIN_STEP = 5e-3



def enable_edges(time, enable):
    """Rising, falling and rising again: the two bursts of the run."""
    high = enable.max()
    if high <= 0:
        raise MeasurementError(f"enable never rises (highest level {high:.4g})")
    level, hysteresis = 0.5 * high, 0.25 * high
    rising = rising_crossings(time, enable, level, hysteresis)
    falling = rising_crossings(time, -enable, -level, hysteresis)
    if rising.size != 2 or falling.size != 1 or not rising[0] < falling[0] < rising[1]:
        raise MeasurementError(
            f"enable rises {rising.size} and falls {falling.size} times, expected on, off "
            "and on again")
    return rising[0], falling[0], rising[1]


def tap_residual(time, wave, t_off, t_again):
    """Largest share of a divider tap's change still to come at the second enable.

    Three samples over the last quarter of the quiet interval give the ratio of two
    successive changes, and so the rest of an exponential. Where the changes are no
    longer shrinking like one, the tap is at rest within the simulator's tolerance
    and their sum stands in for the rest.
    """
    spacing = (t_again - t_off) / 8
    times = t_again - spacing * np.array([2.0, 1.0, 0.0])
    worst = 0.0
    for name in TAPS:
        early, middle, late = np.interp(times, time, wave[name])
        change = late - wave[name][0]
        if change == 0:
            raise MeasurementError(f"divider {name} has not moved at all")
        first, second = middle - early, late - middle
        ratio = second / first if first != 0 else np.inf
        if 0 < ratio < 1:
            rest = abs(second) * ratio / (1 - ratio)
        else:
            rest = abs(first) + abs(second)
        worst = max(worst, rest / abs(change))
    return worst


def excursion_windows(t_step, t_off):
    """The windows from the step on, sliding by EXCURSION_SLIDE, that end EDGE before enable falls."""
    span = t_off - EDGE - EXCURSION_WINDOW - t_step
    starts = t_step + EXCURSION_SLIDE * np.arange(int(span / EXCURSION_SLIDE + 1e-6) + 1)
    return [(start, start + EXCURSION_WINDOW) for start in starts]


def excursion(time, tank, f_before, t_step, t_off):
    """Largest frequency change against f_before over the excursion windows, and the start of its window."""
    windows = excursion_windows(t_step, t_off)
    changes = np.array([frequency(time, tank, *span) for span in windows]) - f_before
    worst = int(np.argmax(np.abs(changes)))
    return changes[worst], windows[worst][0]


def figures(directory):
    """Frequency change per volt of vddpin for a supply step: its largest excursion, 70 to 90 ns
    after it, and once the divider taps have settled."""
    wave = read_waveform(directory / "supply.dat", COLUMNS)
    time, tank, supply = wave["time"], wave["tank"], wave["vddpin"]
    t_on, t_off, t_again = enable_edges(time, wave["en"])

    # the supply step within the first burst, after the drop that the enabled load causes
    burst_time, burst_supply = window(time, supply, t_on + LOADED, t_off)
    t_step = step_time(burst_time, burst_supply - burst_supply[0])

    # windows before and after the step, and at the same delay in the second burst
    before = (t_step - EDGE - WINDOW, t_step - EDGE)
    after = (t_step + RECOVERY, t_step + RECOVERY + WINDOW)
    settled = (before[0] - t_on + t_again, before[1] - t_on + t_again)
    if before[0] < t_on + SETTLED:
        raise MeasurementError(
            f"the supply steps at {format_ns(t_step)}, less than {format_ns(SETTLED + WINDOW + EDGE)} after "
            f"enable at {format_ns(t_on)}")
    if after[1] > t_off:
        raise MeasurementError(
            f"the window after the step ends at {format_ns(after[1])}, after the oscillator is "
            f"disabled at {format_ns(t_off)}")

    # the taps must have settled by the second burst
    residual = tap_residual(time, wave, t_off, t_again - 1e-9)
    if residual > TAP_RESIDUAL:
        raise MeasurementError(
            f"the divider taps have {residual:.1%} of their change left at the second enable, "
            f"at most {TAP_RESIDUAL:.0%} allowed")

    f_before = frequency(time, tank, *before)
    f_after = frequency(time, tank, *after)
    df_excursion, t_excursion = excursion(time, tank, f_before, t_step, t_off)
    f_settled = frequency(time, tank, *settled)
    v_before = time_average(time, supply, *before)
    step = time_average(time, supply, *after) - v_before
    settled_step = time_average(time, supply, *settled) - v_before
    if abs(step) < MIN_STEP or abs(settled_step) < MIN_STEP:
        raise MeasurementError(
            f"vddpin moves by {step * 1e3:.3g} mV {RECOVERY * 1e9:g} ns after the step and by "
            f"{settled_step * 1e3:.3g} mV settled, at least {MIN_STEP * 1e3:.0f} mV needed")

    return {
        "excursion_mhz_per_v": abs(df_excursion) / abs(step) / 1e6,
        "step_mhz_per_v": abs(f_after - f_before) / abs(step) / 1e6,
        "settled_mhz_per_v": abs(f_settled - f_before) / abs(settled_step) / 1e6,
        "df_excursion_mhz": df_excursion / 1e6,
        "excursion_at_ns": (t_excursion - t_step) * 1e9,
        "df_step_mhz": (f_after - f_before) / 1e6,
        "df_settled_mhz": (f_settled - f_before) / 1e6,
        "step_mv": step * 1e3,
        "settled_step_mv": settled_step * 1e3,
        "f_before_ghz": f_before / 1e9,
        "tap_residual_pct": residual * 100,
        "t_step_ns": t_step * 1e9,
    }


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
