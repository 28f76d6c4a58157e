import numpy as np

from theta_tank.centertap import (AMPLITUDE_FULL, AMPLITUDE_REDUCED, DESIGN, PAIRS, TUNE_RANGE,
                                  CVError, Pair, SolveError, load_condition, read_cv, tuning_curve)
from theta_tank.waveform import MeasurementError, run_post, signoff_dir

TUNES = 51
TAP_COLUMNS = [f"g{index}" for index in range(PAIRS)]


def reversals(curve):
    """Number of runs in which the capacitance falls as tune rises."""
    falling = np.diff(curve) < 0
    return int(np.sum(falling[1:] & ~falling[:-1]) + falling[0]) if falling.size else 0


def figures(directory):
    """Large-signal tuning curve of the four pairs from the transistor C-V of one corner."""
    path = directory / "cv.dat"
    try:
        _, _, columns = read_cv(path)
        missing = [name for name in TAP_COLUMNS if name not in columns]
        if missing:
            raise CVError(f"{path}: column {', '.join(missing)} missing")
        vdd = columns["vdd"][0]
        ratios = [columns[name][0] / vdd for name in TAP_COLUMNS]
        condition, _, _ = load_condition(path, Pair(**DESIGN))
        tunes = np.linspace(*TUNE_RANGE, TUNES)
        found = {}
        for label, amplitude in (("full", AMPLITUDE_FULL), ("reduced", AMPLITUDE_REDUCED)):
            curve = tuning_curve(condition, Pair(**DESIGN), ratios, tunes, amplitude)
            slope = np.diff(curve) / np.diff(tunes)
            found[label] = (reversals(curve), curve[-1] - curve[0], slope.min(), slope.max())
    except (CVError, SolveError) as error:
        raise MeasurementError(str(error)) from None

    return {
        "reversals": max(found["full"][0], found["reduced"][0]),
        "range_pf": min(found["full"][1], found["reduced"][1]) * 1e12,
        "slope_min_ff_per_v": min(found["full"][2], found["reduced"][2]) * 1e15,
        "slope_ratio": found["full"][3] / found["full"][2] if found["full"][2] > 0 else float("inf"),
    }


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
