"""Trim step, chosen code and held residue of the offset model."""

import math
from dataclasses import dataclass

import numpy as np

from measure import RESET_CODE
from model.offset import BITS, ModelError
from trim import procedure

# A code step moves one unit current Iu from fold_a to fold_b, so the two
# sides of the pair differ by 2 Iu more and the offset moves by 2 Iu / gm1.
K = 2


@dataclass(frozen=True)
class Step:
    unit_current: float
    gm1: float

    @property
    def step(self):
        return K * self.unit_current / self.gm1


def step_of(unit_currents, gm_inn, gm_inp):
    """Step from the DAC's unit currents (bits 0 to 5, every finger) and each pair side's fingers' gm.

    Iu is the units' whole current over 63, and gm1 the mean of the two sides.
    Magnitudes are taken, because the extraction may swap a finger's drain and
    source, which turns the sign of its current and gm.
    """
    for name, values in (("unit currents", unit_currents), ("gm of the inn side", gm_inn),
                         ("gm of the inp side", gm_inp)):
        if not values or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{name}: {values}")
    unit = sum(abs(value) for value in unit_currents) / ((1 << BITS) - 1)
    gm1 = (sum(abs(value) for value in gm_inn) + sum(abs(value) for value in gm_inp)) / 2
    if unit <= 0 or gm1 <= 0:
        raise ModelError(f"unit current {unit} A and gm1 {gm1} S give no step")
    return Step(unit, gm1)


def step_from_amplifier(amplifier, roles):
    """The step at the amplifier's present operating point, read from its devices."""
    by_name = {role.name: role for role in roles}
    units = [device for bit in range(BITS) for device in by_name[f"dac_unit{bit}"].devices]
    vectors = ([device.parameter("ids") for device in units]
               + [device.parameter("gm") for device in by_name["pair_inn"].devices + by_name["pair_inp"].devices])
    amplifier.offset()
    values = amplifier.values(vectors)
    return step_of([values[device.parameter("ids")] for device in units],
                   [values[device.parameter("gm")] for device in by_name["pair_inn"].devices],
                   [values[device.parameter("gm")] for device in by_name["pair_inp"].devices])


def direction(sensitivities):
    """+1 when a higher code raises the offset, from the DAC units' current-factor sensitivities.

    At the reset code bit 5 steers into fold_b and bits 0 to 4 into fold_a,
    and a higher code moves units from fold_a to fold_b.
    """
    into_b = sensitivities["dac_unit5"].beta
    into_a = sensitivities["dac_unit4"].beta
    if into_b == 0 or into_a == 0 or (into_b > 0) == (into_a > 0):
        raise ModelError(f"the DAC's sides do not pull the offset apart: S_b {into_b} into fold_b, "
                         f"{into_a} into fold_a")
    return 1 if into_b > 0 else -1


def code_offsets(untrimmed, step, sign):
    """Offset at every code, from the offset at the reset code and a uniform step."""
    return [untrimmed + sign * (code - RESET_CODE) * step for code in range(procedure.CODES)]


def chosen_code(untrimmed, step, sign):
    """The code that the tester's search settles on at 27 C."""
    if sign != 1:
        raise ModelError("the tester's search takes a higher code to raise the offset, and this DAC lowers it")
    _, expected = procedure.expected_codes(code_offsets(untrimmed, step, sign))
    return expected


def held(untrimmed, step, sign, code):
    """Offsets with a code held, for arrays of untrimmed offsets and steps at several conditions."""
    return np.asarray(untrimmed, dtype=float) + sign * (code - RESET_CODE) * np.asarray(step, dtype=float)
