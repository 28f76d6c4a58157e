import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def jittered_time(stop, seed=1, shortest=2e-12, longest=6e-12):
    """Uneven time points like an ngspice transient, covering 0 to stop."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[:np.searchsorted(time, stop) + 1]


def tone(time, segments, phase=0.3):
    """Sine of continuous phase whose frequency and amplitude change at given times.

    segments holds (start, frequency, amplitude) in time order, the first from 0.
    """
    starts, frequencies, amplitudes = (np.array(column) for column in zip(*segments))
    phase_at_start = phase + 2 * np.pi * np.concatenate(
        ([0.0], np.cumsum(frequencies[:-1] * np.diff(starts))))
    k = np.searchsorted(starts, time, side="right") - 1
    return amplitudes[k] * np.sin(phase_at_start[k] + 2 * np.pi * frequencies[k] * (time - starts[k]))


def ramp(time, middle, low, high, edge=100e-12):
    return np.interp(time, [middle - edge / 2, middle + edge / 2], [low, high])


def write_table(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="% .8e", delimiter="  ", header=header, comments="")


def run_post(module, directory, celsius=None):
    """Run a post script as the sign-off does, with SIGNOFF_DIR and perhaps SIGNOFF_TEMP set."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    if celsius is not None:
        environment["SIGNOFF_TEMP"] = celsius
    return subprocess.run([sys.executable, "-m", f"theta_tank.{module}"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    """The figures that a post script printed, after it succeeded."""
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}
