"""Pushing step at the ends of the tune range, at the three corners, as a record outside CI."""

import csv
import shutil
import subprocess
import sys
from pathlib import Path

from theta_tank.values import HEADER, TableError, read_values

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow", "fast"]
TUNES = "0.1,1.1"


def main(arguments):
    if arguments:
        print("usage: python3 -m theta_tank.band_pushing", file=sys.stderr)
        return 2
    output = ROOT / "build" / "band_pushing"
    output.mkdir(parents=True, exist_ok=True)
    table = ROOT / "build" / "signoff" / "theta_tank.sim.pushing" / "spec" / "values.csv"
    rows = []
    for corner in CORNERS:
        log = output / f"pushing_{corner}.log"
        with log.open("w") as handle:
            result = subprocess.run(["signoff", "sim", "signoff/theta_tank.toml", "pushing",
                                     "--corner", corner, "--at", f"vtune={TUNES}",
                                     "--samples", "0"],
                                    cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        # signoff sim exits with 1 when a row is missed, which is recorded like any figure
        if result.returncode not in (0, 1) or not table.is_file():
            print(f"error: {log}: signoff sim exited with {result.returncode}", file=sys.stderr)
            return 1
        kept = output / f"pushing_{corner}.csv"
        shutil.copy(table, kept)
        try:
            rows += [(line.row, line.where, line.value, line.unit, line.netlist)
                     for line in read_values(kept) if line.row == "pushing"]
        except TableError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    with (output / "results.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)
    print((output / "results.csv").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
