"""Run each block's shortest benches once at the crossings of the specification's ranges.

The corners are those of records/crossings.toml beyond the configuration's own. Each bench runs
at the corner's own temperature, the enable bench at mid tune. Results go to build/crossings/.
"""

import csv
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from theta_tank.values import TableError, read_values

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = "records/crossings.toml"
BENCHES = {"enable": ["vtune=0.6"], "pushing": [], "coverage": [], "idle": ["iref=0"]}


class CrossingError(Exception):
    pass


def corners():
    """Name and temperature of each crossing corner."""
    table = tomllib.loads((ROOT / CONFIGURATION).read_text())
    found = [(corner["name"], corner["temp"]) for corner in table.get("corner", [])]
    if not found:
        raise CrossingError(f"{CONFIGURATION} names no corner of its own")
    return found


def simulate(bench, corner, temp, output):
    log = output / f"{bench}_{corner}.log"
    kept = output / f"{bench}_{corner}.csv"

    # a crossing already simulated keeps its table, so an interrupted run resumes
    if not kept.is_file():
        # one --at for each setting, since commas inside one make a sweep
        settings = [argument for setting in [f"temp={temp}", *BENCHES[bench]]
                    for argument in ("--at", setting)]
        with log.open("w") as handle:
            result = subprocess.run(["signoff", "sim", CONFIGURATION, bench, "--corner", corner,
                                     *settings, "--samples", "0"],
                                    cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        table = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / "values.csv"
        # signoff sim exits with 1 when a row is missed, which is recorded like any figure
        if result.returncode not in (0, 1) or not table.is_file():
            return [(bench, corner, "run failed", "", "", log.name)]
        shutil.copy(table, kept)
    rows = [(bench, corner, line.row, line.value, line.unit, line.netlist) for line in read_values(kept)]
    return rows or [(bench, corner, "no value", "", "", log.name)]


def main(arguments):
    if arguments:
        print("usage: python3 -m theta_tank.crossings", file=sys.stderr)
        return 2
    output = ROOT / "build" / "crossings"
    output.mkdir(parents=True, exist_ok=True)
    points = corners()

    # runs of one bench share an output folder, so each bench takes its corners in turn
    def run_bench(bench):
        return [row for corner, temp in points for row in simulate(bench, corner, temp, output)]

    with ThreadPoolExecutor(len(BENCHES)) as pool:
        results = [row for rows in pool.map(run_bench, BENCHES) for row in rows]

    with (output / "results.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "row", "value", "unit", "netlist"])
        writer.writerows(results)
    print((output / "results.csv").read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
