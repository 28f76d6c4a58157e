from theta_tank import pushing
from theta_tank.waveform import run_post, signoff_dir

# The frequency is within 0.05 MHz of final 50 ns after enable at every corner (enable bench),
# and both runs of a pair are measured alike, so the step comes earlier than in the pushing bench.
SETTLED = 60e-9


def figures(directory):
    """Final frequency and pushing with the divider taps as drawn and held at their DC value."""
    drawn = pushing.figures(directory, "step_small.dat", SETTLED)
    held = pushing.figures(directory, "step_large.dat", SETTLED)
    return {"drift_mhz": abs(drawn["f_low_ghz"] - held["f_low_ghz"]) * 1e3,
            "pushing_drawn_mhz": drawn["df_mhz"], "pushing_held_mhz": held["df_mhz"]}


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
