import numpy as np

from theta_tank.waveform import MeasurementError, read_waveform, run_post, signoff_dir

AMPLITUDES = ["0.05", "0.2", "0.4", "0.6", "0.8", "1.0"]
FREQUENCY = 2.5e9
COLUMNS = ["vdiff", "idiff"]


def fundamental(time, signal, frequency):
    """Complex amplitude of the fundamental over whole periods, from the trapezoidal integral."""
    periods = np.floor((time[-1] - time[0]) * frequency + 1e-6)
    if periods < 1:
        raise MeasurementError(f"run of {(time[-1] - time[0]) * 1e9:.3f} ns holds no whole period")
    stop = time[0] + periods / frequency
    inside = time <= stop + 1e-15
    time, signal = time[inside], signal[inside]
    phasor = np.exp(-2j * np.pi * frequency * time)
    return 2 * np.trapezoid(signal * phasor, time) / (time[-1] - time[0])


def capacitance(time, voltage, current, frequency):
    """Differential large-signal capacitance, Im(I1 / V1) / w, where I1 flows into p."""
    volts = fundamental(time, voltage, frequency)
    if abs(volts) == 0:
        raise MeasurementError("no drive at the fundamental")
    return (fundamental(time, current, frequency) / volts).imag / (2 * np.pi * frequency)


def figures(directory):
    result = {}
    for peak in AMPLITUDES:
        wave = read_waveform(directory / f"crosscap_{peak}.dat", COLUMNS)
        label = peak.replace(".", "p")
        result[f"c_{label}_ff"] = capacitance(wave["time"], wave["vdiff"], wave["idiff"],
                                              FREQUENCY) * 1e15
    return result


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
