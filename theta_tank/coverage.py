from theta_tank.measure import frequency, step_time
from theta_tank.waveform import MeasurementError, read_waveform, run_post, signoff_dir

BAND_LOW = 2.400e9
BAND_HIGH = 2.4835e9
CODES = range(4)
# The bench simulates the two codes nearest the band, so the margin is a lower bound.
LEAST_CODES = 2
WINDOW = 20e-9


def code_frequencies(path):
    """Frequencies at tune 0.1 V (before the tune step) and 1.1 V (end of the run)."""
    wave = read_waveform(path, ["tank", "tune"])
    time, tank = wave["time"], wave["tank"]
    try:
        t_step = step_time(time, wave["tune"])
        if time[-1] - WINDOW < t_step:
            raise MeasurementError(f"less than {WINDOW * 1e9:.0f} ns after the tune step")
        f_high = frequency(time, tank, t_step - WINDOW, t_step)
        f_low = frequency(time, tank, time[-1] - WINDOW, time[-1])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return f_high, f_low


def band_margin(f_high, f_low):
    """How far one code's tuning range reaches past both band edges, in Hz."""
    return min(f_high - BAND_HIGH, BAND_LOW - f_low)


def best_code(margins):
    """Code with the largest margin; index() gives the lowest among equal ones."""
    return margins.index(max(margins))


def figures(directory):
    """Band margin of the best simulated code, from the coverage_codeN.dat files in directory."""
    present = [code for code in CODES if (directory / f"coverage_code{code}.dat").is_file()]
    if len(present) < LEAST_CODES:
        raise MeasurementError(f"{directory}: {len(present)} of the files coverage_code0.dat to "
                               f"coverage_code3.dat, at least {LEAST_CODES} needed")

    result = {}
    margins = []
    for code in present:
        f_high, f_low = code_frequencies(directory / f"coverage_code{code}.dat")
        result[f"f_high_code{code}_ghz"] = f_high / 1e9
        result[f"f_low_code{code}_ghz"] = f_low / 1e9
        margins.append(band_margin(f_high, f_low))

    best = best_code(margins)
    result["margin_mhz"] = margins[best] / 1e6
    result["code_best"] = present[best]
    return result


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
