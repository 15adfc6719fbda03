"""Differential SAR converter of known weights and offset, for tests of the measurements."""

import numpy as np

from sapmon.converter import WEIGHTS


class IdealConverter:
    """Weights are in LSB of input, C8 first. A decision is 1 when the residue is above the offset."""

    def __init__(self, p_weights=WEIGHTS, n_weights=WEIGHTS, offset=0.0):
        self.p_weights = np.asarray(p_weights, dtype=float)
        self.n_weights = np.asarray(n_weights, dtype=float)
        if self.p_weights.shape != (9,) or self.n_weights.shape != (9,):
            raise ValueError("need nine weights a side")
        self.offset = offset

    def convert(self, inputs):
        residue = np.array(inputs, dtype=float)
        code = np.zeros(residue.shape, dtype=int)
        for bit in range(9, -1, -1):
            decision = residue > self.offset
            code += decision * 2**bit

            # the decision on bit b switches C(b-1) on the side that was higher
            if bit > 0:
                index = 9 - bit
                residue = np.where(decision, residue - self.p_weights[index], residue + self.n_weights[index])
        return code

    def decide(self, stimulus, input_lsb):
        """One test frame: the stimulus's capacitor switched alone, then one decision."""
        residue = input_lsb
        if stimulus != "reset":
            if stimulus[0] not in "pn":
                raise ValueError(f"unknown stimulus {stimulus!r}")
            index = 8 - int(stimulus[1:])
            residue += -self.p_weights[index] if stimulus[0] == "p" else self.n_weights[index]
        return int(residue > self.offset)
