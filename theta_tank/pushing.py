from theta_tank.measure import (SETTLE_START, enable_time, format_ns, frequency, step_time, time_average,
                                 window)
from theta_tank.waveform import MeasurementError, read_waveform, run_post, signoff_dir

COLUMNS = ["tank", "en", "iref"]
WINDOW = 20e-9
AFTER_STEP = 100e-9
# The ctap and drift benches step earlier: the frequency is within 0.05 MHz of final 50 ns after
# enable at every corner (enable bench), and both runs of a pair are measured alike.
PAIRED_SETTLE = 60e-9

# the specification's step of the tail current, in shares of its full value
TAIL_LOW = 0.60
# windows start this long after the step before them
LEVEL_SETTLE = 60e-9
FULL_SETTLE = 80e-9
# the reference's edges end at least this long before a window
EDGE = 1e-9



def reference_step(directory, name, settled=SETTLE_START):
    """Frequency before and after the single reference step of the paired benches (ctap, drift).

    The window before the step must start at least settled after enable.
    """
    wave = read_waveform(directory / name, COLUMNS)
    time, tank = wave["time"], wave["tank"]
    t_enable = enable_time(time, wave["en"])
    t_step = step_time(time, wave["iref"], start=t_enable)

    # the low window must start after settling, the high one well after the step
    start = t_enable + settled
    if t_step - start < WINDOW:
        raise MeasurementError(
            f"iref steps at {format_ns(t_step)}, less than {WINDOW * 1e9:.0f} ns after "
            f"{format_ns(start)} (enable + {settled * 1e9:.0f} ns)")
    if time[-1] - t_step < AFTER_STEP:
        raise MeasurementError(
            f"run ends {(time[-1] - t_step) * 1e9:.3f} ns after the iref step, "
            f"at least {AFTER_STEP * 1e9:.0f} ns needed")

    f_low = frequency(time, tank, t_step - WINDOW, t_step)
    f_high = frequency(time, tank, time[-1] - WINDOW, time[-1])
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "df_mhz": abs(f_high - f_low) / 1e6,
        "t_step_ns": t_step * 1e9,
    }


def figures(directory, name="pushing.dat"):
    """Frequency step for the tail current from 60% to 100% of its final value.

    The reference holds two levels, then steps to its full value. The tail current (the mean
    current into the coil's center tap) and the frequency are read over the 20 ns that end 1 ns
    before each step and over the last 20 ns, and the frequency at a 60% tail is interpolated
    between the two lower levels, which must bracket it.
    """
    wave = read_waveform(directory / name, [*COLUMNS, "tail"])
    time, tank, tail = wave["time"], wave["tank"], wave["tail"]
    t_enable = enable_time(time, wave["en"])

    # the step to full reference, the one between the two lower levels, then the full step's midpoint
    t_full = step_time(time, wave["iref"], start=t_enable)
    t_first = step_time(*window(time, wave["iref"], t_enable, t_full - EDGE))
    t_full = step_time(time, wave["iref"], start=t_first + EDGE)

    # every window after its own settling, none over an edge
    spans = [(t_first - EDGE - WINDOW, t_first - EDGE), (t_full - EDGE - WINDOW, t_full - EDGE),
             (time[-1] - WINDOW, time[-1])]
    earliest = [t_enable + SETTLE_START, t_first + LEVEL_SETTLE, t_full + FULL_SETTLE]
    causes = ["enable", "the first reference step", "the full reference step"]
    for (start, _), limit, cause in zip(spans, earliest, causes):
        if start < limit:
            raise MeasurementError(
                f"window from {format_ns(start)} starts {(limit - start) * 1e9:.3f} ns too soon after {cause}")

    f_below, f_above, f_high = (frequency(time, tank, *span) for span in spans)
    i_below, i_above, i_high = (time_average(time, tail, *span) for span in spans)
    if i_high <= 0:
        raise MeasurementError(f"tail current {i_high * 1e3:.4g} mA at full reference")
    below, above = i_below / i_high, i_above / i_high
    if not below < TAIL_LOW < above:
        raise MeasurementError(
            f"tail at {100 * below:.2f}% and {100 * above:.2f}% of full does not bracket "
            f"{100 * TAIL_LOW:.0f}%")

    f_low = f_below + (TAIL_LOW - below) * (f_above - f_below) / (above - below)
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "df_mhz": abs(f_high - f_low) / 1e6,
        "t_step_ns": t_full * 1e9,
        "tail_ma": i_high * 1e3,
        "tail_below_pct": 100 * below,
        "tail_above_pct": 100 * above,
    }


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
