import numpy as np
import pytest

from theta_tank import tuning
from theta_tank.waveform import MeasurementError

CASE = "tests/cases/cv_tt.dat"


def with_taps(folder, ratios=(0.0, 0.04, 0.16, 0.24)):
    """The tt C-V table with the divider's tap columns added, as the cv bench writes them."""
    lines = open(CASE).read().splitlines()
    vdd = float(lines[1].split()[4])
    taps = " ".join(f"{ratio * vdd:.8e}" for ratio in ratios)
    rows = [lines[0] + " g0 g1 g2 g3"] + [f"{line} {taps}" for line in lines[1:] if line.strip()]
    (folder / "cv.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("curve, count", [
    ([1, 2, 3, 4], 0),
    ([4, 3, 2, 1], 1),
    ([1, 2, 1, 2, 3], 1),
    ([2, 1, 2, 1, 2], 2),
    ([1, 2, 3, 2], 1),
])
def test_reversals(curve, count):
    assert tuning.reversals(np.array(curve, dtype=float)) == count


def test_tt_table(tmp_path):
    with_taps(tmp_path)
    result = tuning.figures(tmp_path)
    assert result["reversals"] == 0
    assert result["range_pf"] == pytest.approx(0.35, abs=0.02)
    assert result["slope_min_ff_per_v"] > 0


def test_high_taps_reverse(tmp_path):
    """Taps high enough to put the upper pairs on the falling side at low tune reverse the curve."""
    with_taps(tmp_path, ratios=(0.0, 0.2, 0.4, 0.6))
    assert tuning.figures(tmp_path)["reversals"] > 0


def test_missing_taps(tmp_path):
    (tmp_path / "cv.dat").write_text(open(CASE).read())
    with pytest.raises(MeasurementError, match="column g0, g1, g2, g3 missing"):
        tuning.figures(tmp_path)


def test_missing_table(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        tuning.figures(tmp_path)
