"""Sweep the center-tap termination (R_ct and Cct of varactor_pair) on the whole circuit.

Each case is a copy of the project's netlists with varactor_pair's R3 and C3 resized, simulated
with `signoff sim` in the pushing and enable benches at mid tune at the three corners. The
cases run on the core's schematic, because the drawn core holds one termination only.
"""

import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from theta_tank import netlist
from theta_tank.values import TableError, read_values

ROOT = Path(__file__).resolve().parents[1]
LINKED = ["benches", "spice", "theta_tank"]
CONFIGURATION = "signoff/theta_tank.toml"
LAYOUT_KEYS = ['layout = "build/layout/core.gds"\n', 'extracted = "build/extracted/core_merged.spice"\n']

CORNERS = ["tt", "slow", "fast"]
BENCHES = {"pushing": ["pushing"], "enable": ["settle_frequency", "growth_error", "settle_time"]}

# R_ct lengths at w = 1 um (about 260 ohm per square) and Cct sides of a square cap_cmim
RCT_LENGTHS_UM = [2.85, 5.7]
CCT_SIDES_UM = [7.0, 13.0, 19.0, 25.0]
WORKERS = 4

RCT_LINE = re.compile(r"^(XR3 tune ct vss rppd w=1e-6 l=)(\S+)( .*)$", re.MULTILINE)
CCT_LINE = re.compile(r"^(XC3 ct vss cap_cmim w=)(\S+)( l=)(\S+)( .*)$", re.MULTILINE)


class SweepError(Exception):
    pass


def resize(netlist, rct_length, cct_side):
    """varactor_pair's netlist with R_ct and Cct resized; both lines must be found once."""
    text, found_r = RCT_LINE.subn(lambda m: f"{m[1]}{rct_length}e-6{m[3]}", netlist)
    text, found_c = CCT_LINE.subn(lambda m: f"{m[1]}{cct_side}e-6{m[3]}{cct_side}e-6{m[5]}", text)
    if found_r != 1 or found_c != 1:
        raise SweepError(f"varactor_pair netlist: found {found_r} R_ct and {found_c} Cct lines, expected 1 each")
    return text


def prepare(folder, rct_length, cct_side):
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "build").mkdir(parents=True)
    for name in LINKED:
        (folder / name).symlink_to(ROOT / name)
    shutil.copytree(ROOT / "build" / "xschem", folder / "build" / "xschem")
    pair = folder / "build" / "xschem" / "varactor_pair.spice"
    pair.write_text(resize(pair.read_text(), rct_length, cct_side))

    # the configuration without the core's layout, and the core's schematic made again
    (folder / "signoff").mkdir()
    for limits in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(limits, folder / "signoff" / limits.name)
    configuration = (ROOT / CONFIGURATION).read_text()
    for key in LAYOUT_KEYS:
        if configuration.count(key) != 1:
            raise SweepError(f"{CONFIGURATION}: expected {key.strip()!r} once")
        configuration = configuration.replace(key, "")
    (folder / CONFIGURATION).write_text(configuration)
    leaves = [folder / "build" / "xschem" / f"{name}.spice"
              for name in ("varactor_pair", "capacitor_bank", "cross_pair")]
    (folder / "build" / "core").mkdir()
    netlist.write(folder / "build" / "core" / "core.spice", leaves, [ROOT / "spice" / "core.spice"])


def simulate(folder, bench, corner):
    """Rows of one signoff sim run at mid tune, from its values.csv."""
    log = folder / f"{bench}_{corner}.log"
    kept = folder / f"{bench}_{corner}.csv"
    table = folder / "build" / "signoff" / f"theta_tank.sim.{bench}" / "spec" / "values.csv"

    # a case already simulated keeps its table, so an interrupted sweep resumes
    if not kept.is_file():
        with log.open("w") as output:
            result = subprocess.run(["signoff", "sim", "signoff/theta_tank.toml", bench,
                                     "--corner", corner, "--at", "vtune=0.6", "--samples", "0"],
                                    cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        # signoff sim exits with 1 when a row is missed, which a sweep expects
        if result.returncode not in (0, 1) or not table.is_file():
            raise SweepError(f"{log}: signoff sim exited with {result.returncode}")
        shutil.copy(table, kept)
    rows = {line.row: line.value for line in read_values(kept)}
    missing = [name for name in BENCHES[bench] if name not in rows]
    if missing:
        raise SweepError(f"{kept}: no value for {', '.join(missing)}")
    return {name: rows[name] for name in BENCHES[bench]}


def main(arguments):
    if arguments:
        print("usage: python3 -m theta_tank.termination", file=sys.stderr)
        return 2
    if not (ROOT / "build" / "xschem" / "varactor_pair.spice").is_file():
        print("error: build/xschem/varactor_pair.spice is missing; run make netlists", file=sys.stderr)
        return 1
    top = ROOT / "build" / "termination"
    cases = [(rct, cct) for rct in RCT_LENGTHS_UM for cct in CCT_SIDES_UM]
    folders = {}
    for rct, cct in cases:
        folders[rct, cct] = top / f"rct{rct}_cct{cct}"
        if not (folders[rct, cct] / "build" / "core" / "core.spice").is_file():
            prepare(folders[rct, cct], rct, cct)

    # One bench at a time per case folder, since signoff sim empties its own output folder.
    def run_case(case):
        results = {}
        for corner in CORNERS:
            for bench in BENCHES:
                results[corner, bench] = simulate(folders[case], bench, corner)
        return case, results

    with ThreadPoolExecutor(WORKERS) as pool:
        outcome = dict(pool.map(run_case, cases))

    with (top / "results.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rct_length_um", "cct_side_um", "corner", "pushing_mhz",
                         "df_100ns_mhz", "growth_error_mhz", "t_settle_1mhz_ns"])
        for (rct, cct), results in outcome.items():
            for corner in CORNERS:
                enable = results[corner, "enable"]
                writer.writerow([rct, cct, corner, results[corner, "pushing"]["pushing"],
                                 enable["settle_frequency"], enable["growth_error"],
                                 enable["settle_time"]])
    print((top / "results.csv").read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SweepError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
