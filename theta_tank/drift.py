from theta_tank import pushing
from theta_tank.waveform import run_post, signoff_dir


def figures(directory):
    """Settled frequency before the step, and pushing, with the divider taps as drawn and held at their DC value."""
    drawn = pushing.reference_step(directory, "step_small.dat", pushing.PAIRED_SETTLE)
    held = pushing.reference_step(directory, "step_large.dat", pushing.PAIRED_SETTLE)
    return {"drift_mhz": abs(drawn["f_low_ghz"] - held["f_low_ghz"]) * 1e3,
            "pushing_drawn_mhz": drawn["df_mhz"], "pushing_held_mhz": held["df_mhz"]}


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
