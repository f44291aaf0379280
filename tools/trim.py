"""Trim code from the tester's readings of the PTAT and CTAT copies."""

import math
from typing import NamedTuple

TARGET_CURRENT = 10e-6
STEPS_PER_TARGET = 40
CODE_OFFSET = 32
CODE_MAX = 15


class TrimResult(NamedTuple):
    code: int
    ratio: float


def round_half_away(value):
    # Half steps round away from zero, as a tester's rounding does. Python's
    # round() goes to even and would send 40.5 and 39.5 both to 40.
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def trim_code(i_ptat, i_ctat, gain=1.0):
    """Code and I_Pt/I_Ct screening ratio from the two test copies, in amperes."""
    for name, value in (("i_ptat", i_ptat), ("i_ctat", i_ctat), ("gain", gain)):
        if value is None:
            raise ValueError(f"{name} is missing")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
        if value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")

    steps = STEPS_PER_TARGET * TARGET_CURRENT / (gain * (i_ptat + i_ctat))
    code = min(max(round_half_away(steps) - CODE_OFFSET, 0), CODE_MAX)
    return TrimResult(code=code, ratio=i_ptat / i_ctat)
