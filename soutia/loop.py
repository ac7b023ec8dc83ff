import math
from dataclasses import dataclass

import numpy as np

from soutia import measure

FREQUENCIES = np.logspace(0, 9, 9 * 50 + 1)


@dataclass
class LoopModel:
    """Two-stage Miller amplifier in the transimpedance loop, frequencies in Hz."""

    dc_gain: float
    gb: float
    p2: float
    mirror_pole: float
    rhp_zero: float
    rf: float
    cf: float
    c_input: float  # photodiode, pair gate and wiring at IIN

    def amplifier(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        p1 = self.gb / self.dc_gain
        mirror = (1 + s / (2 * self.mirror_pole)) / (1 + s / self.mirror_pole)
        return self.dc_gain * (1 - s / self.rhp_zero) * mirror / ((1 + s / p1) * (1 + s / self.p2))

    @property
    def feedback_zero(self):
        return 1 / (2 * math.pi * self.rf * self.cf)

    @property
    def feedback_pole(self):
        return 1 / (2 * math.pi * self.rf * (self.cf + self.c_input))

    @property
    def beta_high(self):
        return self.cf / (self.cf + self.c_input)

    def feedback(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        return (1 + s / self.feedback_zero) / (1 + s / self.feedback_pole)

    def loop(self, freq):
        return self.amplifier(freq) * self.feedback(freq)

    def transimpedance(self, freq):
        omega = 2j * math.pi * np.asarray(freq, dtype=float)
        feedback = 1 / self.rf + omega * self.cf
        source = omega * self.c_input
        return 1 / (feedback + (feedback + source) / self.amplifier(freq))


def loop_figures(model, freq=FREQUENCIES):
    fc, margin = measure.phase_margin(freq, model.loop(freq))
    return {
        "fc": fc,
        "phase_margin": margin,
        "loop_1k_db": 20 * math.log10(abs(model.loop(np.array([1e3]))[0])),
        "bandwidth": measure.bandwidth(freq, np.abs(model.transimpedance(freq))),
    }


def second_pole(freq, phase, rhp_zero, mirror_pole):
    """Frequency at which the phase of A reaches -135 deg once the right-half-plane
    zero and the mirror's pole-zero pair are taken out."""
    freq = np.asarray(freq, dtype=float)
    corrected = (np.asarray(phase) + np.degrees(np.arctan(freq / rhp_zero))
                 + np.degrees(np.arctan(freq / mirror_pole)) - np.degrees(np.arctan(freq / (2 * mirror_pole))))
    return measure.crossing_frequency(freq, corrected, -135.0)
