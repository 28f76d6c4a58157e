import math
import os
import re

from theta_tank.leeson import BOLTZMANN, fm_noise, leeson, power_sum
from theta_tank.waveform import MeasurementError, run_post, signoff_dir

OFFSET = 1e6
NAMES = ["vpeak_v", "kvco_hz_per_v", "f0_hz", "rp_ohm", "q_loaded", "s_tank_v2hz",
         "s_pair0_v2hz", "s_pair1_v2hz", "s_pair2_v2hz", "s_pair3_v2hz"]

# The pair and tail are assumed to add three times the tank's own thermal noise,
# so that an ideal tank gives the noise factor of 4 that the plan's estimate uses.
ACTIVE_NOISE_FACTOR = 3.0


def read_log(path):
    """The last value printed as 'name = number' for each name the estimate needs."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in NAMES:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            # a nan would drop out of the largest pair density unnoticed
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {match[1]} is not a number: {match[2]!r}")
            values[match[1]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")

    # a density of zero or less would lower the estimate instead of failing
    for name in NAMES:
        if values[name] <= 0:
            raise MeasurementError(f"{path}: {name} is {values[name]:.4g}, expected positive")
    return values


def figures(directory, celsius):
    """Leeson estimate of the tank plus the FM noise of the varactor bias nodes, at 1 MHz."""
    values = read_log(directory / "run.log")
    kelvin = celsius + 273.15
    tank_factor = values["s_tank_v2hz"] / (4 * BOLTZMANN * kelvin * values["rp_ohm"])
    noise_factor = tank_factor + ACTIVE_NOISE_FACTOR
    tank = leeson(OFFSET, values["f0_hz"], values["q_loaded"], values["vpeak_v"],
                  values["rp_ohm"], noise_factor, kelvin)

    # the four pairs' bias noise is bounded by taking it fully correlated at the largest density
    bias_density = max(values[f"s_pair{index}_v2hz"] for index in range(4))
    bias = fm_noise(OFFSET, values["kvco_hz_per_v"], bias_density)
    return {"tank_noise_factor": tank_factor, "pn_tank_dbc": tank, "pn_bias_dbc": bias,
            "pn_1mhz_dbc": power_sum(tank, bias)}


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    try:
        celsius = float(value)
    except (TypeError, ValueError):
        celsius = math.nan
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise MeasurementError(f"SIGNOFF_TEMP is {value!r}, not a temperature in Celsius")
    return celsius


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir(), temperature()))
