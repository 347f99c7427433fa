"""Sampler stand-in"""

import math
import random

REF_HZ = 100e6
BANDWIDTH_HZ = 1.9e6
TRIM_STEP_PS = 2.5
TRIM_MID = 16


class LoopSampler:
    """Sign of the residual feedback edge error, seen through the closed loop.

    The phase error that reaches the sampler is the DTC error passed through the
    error transfer of a type II loop, so slow residue ramps are tracked away as the
    real loop tracks them and only their fast part is left.
    """

    def __init__(self, frac, g_true, offset_ps=0.0, noise_ps=0.0, seed=1,
                 bandwidth_hz=BANDWIDTH_HZ, ref_hz=REF_HZ):
        self.frac = frac
        self.period_ps = 1e12 / ((11 + frac / 2**15) * ref_hz)
        self.lsb_ps = self.period_ps / g_true
        self.offset_ps = offset_ps
        self.noise_ps = noise_ps
        self.random = random.Random(seed)

        # Set a type II loop with its zero at a quarter of the crossover
        crossover = 2 * math.pi * bandwidth_hz / ref_hz
        self.proportional = crossover
        self.integral = crossover * crossover / 4

        self.lead = 0
        self.correction = 0.0
        self.integrator = 0.0

    def edge(self, modulus, code, trim, bypass=False):
        """Return q for one feedback edge (1 when the edge is late)."""
        # Track the lead of the MMD edge from the moduli, in 2^-15 periods
        self.lead += 11 * 2**15 + self.frac - modulus * 2**15
        delay_ps = 0.0 if bypass else code * self.lsb_ps
        error_ps = delay_ps - self.lead * self.period_ps / 2**15

        # Add the loop correction
        phase_ps = error_ps + self.correction

        # Decide at the trimmed reference
        noise = self.random.gauss(0.0, self.noise_ps) if self.noise_ps else 0.0
        threshold = (trim - TRIM_MID) * TRIM_STEP_PS
        q = 1 if phase_ps + self.offset_ps + noise > threshold else 0

        # Advance the pump and filter
        self.correction -= self.proportional * phase_ps + self.integrator
        self.integrator += self.integral * phase_ps
        return q

