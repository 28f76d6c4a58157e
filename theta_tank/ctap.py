from theta_tank import pushing
from theta_tank.waveform import MeasurementError, run_post, signoff_dir


def figures(directory):
    """Pushing with the chosen and with a low second-harmonic center-tap termination."""
    chosen = pushing.reference_step(directory, "step_small.dat", pushing.PAIRED_SETTLE)["df_mhz"]
    low = pushing.reference_step(directory, "step_large.dat", pushing.PAIRED_SETTLE)["df_mhz"]
    if chosen <= 0:
        raise MeasurementError("the chosen termination gave no frequency step at all, so no ratio")
    return {"df_chosen_mhz": chosen, "df_low_mhz": low, "reduction": low / chosen}


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
