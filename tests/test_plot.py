import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
from signals import jittered_time, tone

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.4e9
T_ENABLE = 7.3e-9
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def write_enable(path):
    """An enable run in ngspice wrdata form, 2 MHz high until 110 ns after enable."""
    time = jittered_time(T_ENABLE + 201e-9)
    columns = {
        "time": time,
        "tank": tone(time, [(0.0, F0 + 2e6, 0.36), (T_ENABLE + 110e-9, F0, 0.43)]),
        "output": -0.25 * np.sin(2 * np.pi * F0 * time),
        "en": np.interp(time, [T_ENABLE - 50e-12, T_ENABLE + 50e-12], [0.0, 1.2]),
        "supply": np.full_like(time, 4e-3),
        "vddpin": np.full_like(time, 1.2),
    }
    header = " " + "".join(f"{name:<16}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .8e", delimiter="  ",
               header=header, comments="")


def plot(source, target):
    return subprocess.run([sys.executable, "-m", "theta_tank.plot", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_plot_writes_a_png(tmp_path):
    write_enable(tmp_path / "enable.dat")
    result = plot(tmp_path / "enable.dat", tmp_path / "enable.png")
    assert result.returncode == 0, result.stderr

    png = (tmp_path / "enable.png").read_bytes()
    assert png[:8] == PNG_SIGNATURE
    assert struct.unpack(">II", png[16:24]) == (800, 500)
    assert len(png) < 150_000
    assert sorted(path.name for path in tmp_path.iterdir()) == ["enable.dat", "enable.png"]


def test_plot_missing_file(tmp_path):
    result = plot(tmp_path / "enable.dat", tmp_path / "enable.png")
    assert result.returncode != 0
    assert "enable.dat: no such file" in result.stderr
    assert list(tmp_path.iterdir()) == []
