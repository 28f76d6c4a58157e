import os
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from theta_tank.measure import (SETTLE_START, amplitude, enable_time, final_window, frequency,
                                settle_windows)
from theta_tank.waveform import MeasurementError, read_waveform

COLUMNS = ["tank", "en"]
USAGE = "usage: python3 -m theta_tank.plot ENABLE_DAT OUTPUT_PNG"

# settling limit on the frequency error at 100 ns
BAND_MHZ = 1.0

# 800 x 500 pixels
SIZE_INCHES = (8.0, 5.0)
DPI = 100


def traces(path):
    """Tank voltage and the per-window amplitude and frequency error of one enable run.

    Times are in ns after the enable edge, the error in MHz from the final frequency.
    """
    wave = read_waveform(path, COLUMNS)
    time, tank = wave["time"], wave["tank"]
    t_enable = enable_time(time, wave["en"])
    windows = settle_windows(t_enable)
    final = frequency(time, tank, *final_window(t_enable))
    return {
        "time_ns": (time - t_enable) * 1e9,
        "tank_v": tank,
        "center_ns": np.array([0.5 * (start + stop) - t_enable for start, stop in windows]) * 1e9,
        "amplitude_v": np.array([amplitude(time, tank, *span) for span in windows]),
        "error_mhz": np.array([frequency(time, tank, *span) - final for span in windows]) / 1e6,
        "final_ns": (np.array(final_window(t_enable)) - t_enable) * 1e9,
        "final_ghz": final / 1e9,
    }


def draw(trace):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    tank_axes, error_axes = figure.subplots(2, 1, sharex=True)
    settle_ns = SETTLE_START * 1e9

    # tank voltage and amplitude
    # Hundreds of cycles share the width, and without antialiasing the PNG is a third the size.
    tank_axes.plot(trace["time_ns"], trace["tank_v"], linewidth=0.3, color="tab:blue",
                   antialiased=False, label="v(lp) - v(ln)")
    for sign, label in [(1, "amplitude per 10 ns window"), (-1, None)]:
        tank_axes.plot(trace["center_ns"], sign * trace["amplitude_v"], marker="o",
                       markersize=2.5, linewidth=1.0, color="tab:orange", label=label)
    tank_axes.axvline(settle_ns, color="0.3", linestyle="--", linewidth=0.8)
    tank_axes.set_ylabel("tank voltage (V)")
    tank_axes.set_title("Enable settling", fontsize=10)
    tank_axes.legend(loc="lower left", fontsize=7)

    # frequency error
    error_axes.axhspan(-BAND_MHZ, BAND_MHZ, color="tab:green", alpha=0.15,
                       label=f"±{BAND_MHZ:g} MHz")
    error_axes.axvspan(*trace["final_ns"], color="0.85",
                       label=f"final window, {trace['final_ghz']:.5f} GHz")
    error_axes.plot(trace["center_ns"], trace["error_mhz"], marker="o", markersize=2.5,
                    linewidth=1.0, color="tab:red", label="error per 10 ns window")
    error_axes.axvline(settle_ns, color="0.3", linestyle="--", linewidth=0.8,
                       label=f"{settle_ns:g} ns after enable")
    error_axes.set_xlabel("time after enable (ns)")
    error_axes.set_ylabel("frequency error (MHz)")
    error_axes.legend(loc="lower left", fontsize=7)
    return figure


def save(figure, target):
    """Write the PNG through a temporary file, so that a failed write leaves no partial file."""
    if not target.parent.is_dir():
        raise MeasurementError(f"{target.parent} is not a folder")
    partial = target.with_name(target.name + ".partial")
    try:
        figure.savefig(partial, format="png", dpi=DPI)
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise MeasurementError(f"{target}: cannot write ({error.strerror or error})") from None


def main(arguments):
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        if target.resolve() == source.resolve():
            raise MeasurementError(f"{target} would overwrite the input")
        save(draw(traces(source)), target)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
