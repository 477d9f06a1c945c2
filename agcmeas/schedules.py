# ==============================================================================
# schedules.py         stimulus schedules of the channel benches
# ==============================================================================
"""Every time and level here is written again in the bench's deck, as its
amplitude source and tone. tests/test_schedules.py holds the two together."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Stimulus:
    """A tone of `frequency` whose amplitude is held at each of `holds`, given
    as (amplitude in V, end of the hold in s). The settled level is the
    fundamental over `periods` whole periods, checked against the window `gap`
    earlier. `thd_periods` is the THD window, where the bench takes one.
    `steps` are the step bench's edges as (figure, time of the edge, end of the
    hold that follows it)."""

    frequency: float
    holds: tuple
    periods: int = 5
    gap: float = 5e-3
    thd_periods: int = 0
    steps: tuple = ()

    @property
    def window(self):
        """Time before a hold's end over which the figures read the output."""
        return max(self.gap + self.periods / self.frequency, self.thd_periods / self.frequency)


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
STEPS = (
    ("attack_1to10_ms", 30e-3, 80e-3),
    ("attack_ms",       80e-3, 120e-3),
    ("release_ms",      120e-3, 350e-3),
)

# The attack bench ends its 100 mVpk hold at 105 ms, where the step bench goes
# on to the release.
ATTACK_STEPS = (STEPS[0], ("attack_ms", 80e-3, 105e-3))

# At 100 Hz five periods fill 50 ms, so the two windows stand 10 ms (one
# period) apart, and each level gets a 20 ms ramp and an 80 ms hold.
STIMULI = {
    "levels":       Stimulus(1e3, ((3e-3, 35e-3), (10e-3, 60e-3), (30e-3, 85e-3), (100e-3, 110e-3))),
    "ratio":        Stimulus(1e3, ((10e-3, 40e-3), (100e-3, 80e-3))),
    "gain":         Stimulus(1e3, ((1e-3, 24e-3),)),
    "thd":          Stimulus(1e3, ((30e-3, 50e-3), (100e-3, 85e-3)), thd_periods=10),
    "step":         Stimulus(1e3, ((1e-3, 30e-3), (10e-3, 80e-3), (100e-3, 120e-3), (10e-3, 350e-3)),
                             steps=STEPS),
    "attack":       Stimulus(1e3, ((1e-3, 30e-3), (10e-3, 80e-3), (100e-3, 105e-3)),
                             steps=ATTACK_STEPS),
    "levels_100hz": Stimulus(100.0, ((3e-3, 100e-3), (10e-3, 200e-3), (30e-3, 300e-3), (100e-3, 400e-3)),
                             gap=10e-3),
    "levels_8khz":  Stimulus(8e3, ((3e-3, 30e-3), (10e-3, 52e-3), (30e-3, 74e-3), (100e-3, 96e-3))),
    "thd_100hz":    Stimulus(100.0, ((30e-3, 200e-3),), gap=10e-3, thd_periods=10),
}

# Holds alone, and the tone of the 1 kHz benches, for readers that need no more
SCHEDULES = {name: list(stimulus.holds) for name, stimulus in STIMULI.items()}
FREQUENCY = 1e3

# The core bench has no loop, so it is settled after 2 ms. Its window is the ten
# periods that end its 12 ms run.
CORE_STOP = 12e-3
