import numpy as np

from theta_tank.waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def _positive(**values):
    for name, value in values.items():
        if not np.all(np.asarray(value) > 0):
            raise MeasurementError(f"{name} must be positive, got {value}")


def signal_power(v_peak, r_parallel):
    """Power in the tank for a differential peak swing across its parallel resistance."""
    _positive(v_peak=v_peak, r_parallel=r_parallel)
    return v_peak**2 / (2 * r_parallel)


def leeson(offset, f0, q, v_peak, r_parallel, noise_factor, temperature=300.15):
    """Phase noise in dBc/Hz at offset from f0 by Leeson's formula, without a flicker corner.

    temperature is in kelvin.
    """
    _positive(offset=offset, f0=f0, q=q, noise_factor=noise_factor, temperature=temperature)
    power = signal_power(v_peak, r_parallel)
    return 10 * np.log10(2 * noise_factor * BOLTZMANN * temperature / power
                         * (f0 / (2 * q * offset))**2)


def fm_noise(offset, tuning_gain, voltage_density):
    """Phase noise in dBc/Hz from a voltage noise density (V^2/Hz) through a gain in Hz/V."""
    _positive(offset=offset, tuning_gain=abs(tuning_gain), voltage_density=voltage_density)
    return 10 * np.log10(tuning_gain**2 * voltage_density / (2 * offset**2))


def power_sum(*levels):
    """Sum of uncorrelated contributions given in dBc/Hz."""
    if not levels:
        raise MeasurementError("no contributions to sum")
    return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels))
