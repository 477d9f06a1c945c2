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
    "step_settings": Stimulus(1e3, ((10e-3, 30e-3), (100e-3, 55e-3), (10e-3, 255e-3)),
                              steps=(("attack_ms", 30e-3, 55e-3), ("release_ms", 55e-3, 255e-3))),
    "levels_codes": Stimulus(1e3, ((3e-3, 35e-3), (100e-3, 70e-3))),
    "codes":        Stimulus(1e3, ((0.3e-3, 24e-3), (0.3e-3, 36e-3), (0.3e-3, 48e-3), (0.3e-3, 60e-3),
                                   (0.3e-3, 72e-3), (0.3e-3, 84e-3), (0.3e-3, 96e-3), (0.3e-3, 108e-3),
                                   (40e-3, 120e-3), (40e-3, 132e-3), (35e-3, 144e-3), (25e-3, 156e-3)),
                             thd_periods=10),
    "powerdown":    Stimulus(1e3, ((100e-3, 30e-3), (30e-3, 61e-3), (30e-3, 108e-3))),
    "mode_edge":    Stimulus(1e3, ((10e-3, 30e-3),) + tuple((100e-3, 55e-3 + 22e-3 * k) for k in range(13))),
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# The codes bench steps the GAIN pins at 4:1 and then in the fixed-gain setting,
# one hold each, and ends with THD in the fixed-gain setting at each code's
# stated maximum input (40, 40, 35 and 25 mVpk). The pair's third harmonic
# sets that input up to 26 dB, and the output branch's headroom at slow_cold
# at 29 dB, where THD passes 0.9 % at 30 mVpk. Each entry names the figure that
# a hold of its stimulus gives, in the order of the holds.
CODE_HOLDS = (
    ("gain_code_00_db", "gain"), ("gain_code_01_db", "gain"),
    ("gain_code_10_db", "gain"), ("gain_code_11_db", "gain"),
    ("gain_fixed_11_db", "gain"), ("gain_fixed_10_db", "gain"),
    ("gain_fixed_01_db", "gain"), ("gain_fixed_00_db", "gain"),
    ("thd_fixed_00_pct", "thd"), ("thd_fixed_01_pct", "thd"),
    ("thd_fixed_10_pct", "thd"), ("thd_fixed_11_pct", "thd"),
)

# PD falls at each wake's edge with 30 mVpk present, entered under 100 mVpk at
# 2:1 and under silence. Figures as (name, edge, end of the hold that follows).
WAKES = (
    ("wake_from_100mv_ms",     36e-3, 61e-3),
    ("wake_from_silence_ms",   83e-3, 108e-3),
)

# MODE1 MODE0 at each hold of the mode_edge bench. The first edge falls 1 ms
# into the attack after the 10 to 100 mVpk step, and the next twelve take every
# ordered pair of the four settings once (an Euler circuit of the four).
EDGE_SETTINGS = ("11", "10", "01", "00", "11", "01", "10", "00", "01", "11", "00", "10", "11", "10")
EDGE_TIMES = (31e-3,) + tuple(55e-3 + 22e-3 * k for k in range(12))

# Holds alone, and the tone of the 1 kHz benches, for readers that need no more
SCHEDULES = {name: list(stimulus.holds) for name, stimulus in STIMULI.items()}
FREQUENCY = 1e3

# The core bench has no loop, so it is settled after 2 ms. Its window is the ten
# periods that end its 12 ms run.
CORE_STOP = 12e-3
