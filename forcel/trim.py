"""The trim of absolute fo: codes, the search, the choice of each mode's code and
the temperature table. Pure logic, shared by the trim bench and the model."""
from __future__ import annotations

from typing import Callable

import numpy as np

BITS = 6
CODES = range(2 ** BITS)
# the code whose totals are the untrimmed design's
UNTRIMMED = 29
MODES = (1, 2, 3)
FO_HZ = {1: 1.75e6, 2: 2.5e6, 3: 5.0e6}
RATIO = {2: 2.5 / 1.75, 3: 5.0 / 1.75}
# fo window a mode's code must keep when its ratio picks it
FO_WINDOW = 0.015
# the trim point
TRIM_VDD, TRIM_TEMP = 1.8, 27.0

# code offsets a temperature band (centre, C) and mode, added by the SoC to each
# mode's code; set at tt_1v80_27, 1.8 V (see TABLE_RUN)
TABLE = {
    -40: (1, 1, 2), -25: (1, 1, 2), -10: (1, 1, 1), 5: (1, 1, 1), 20: (0, 0, 0), 35: (0, 0, 0),
    50: (-1, -1, -1), 65: (-1, -1, -2), 80: (-2, -2, -2), 95: (-2, -3, -3), 110: (-3, -3, -4),
    125: (-4, -4, -5),
}
# the codes the table was designed at (tt), and the fixed part of the total in
# steps: fo per step is 1.16% at code 27, 1.50% at 10 and 0.87% at 53 (mode 1,
# the trim bench at tt, ss, ff, 2026-12-23), as 1/(49 + code)
TABLE_CODE = 27
STEP_K = 49
TABLE_RUN = "make trim-table (the trim bench's table design) at tt_1v80_27 on the extracted pole, 2026-12-23"


def bits(code: int) -> list[int]:
    return [(code >> k) & 1 for k in range(BITS)]


def band(temp: float) -> int:
    """The table's band whose centre is nearest temp."""
    return min(TABLE, key=lambda t: abs(t - temp))


def offset(code: int, mode: int, temp: float) -> int:
    """The table's offset for a part at `code`: a step moves fo by a share that goes
    as 1/(STEP_K + code), so the offset set at TABLE_CODE scales by
    (STEP_K + code) / (STEP_K + TABLE_CODE)."""
    return round(TABLE[band(temp)][mode - 1] * (STEP_K + code) / (STEP_K + TABLE_CODE))


def with_offset(code: int, mode: int, temp: float) -> int:
    return min(max(code + offset(code, mode, temp), CODES[0]), CODES[-1])


def approximate(fo: Callable, target: float, code=0):
    """Successive approximation over the bits: a larger code is more capacitance and
    a lower fo, so a bit stays set while fo is still at or above target. code: 0
    for one part; an array of zeros for many at once (fo then takes an array of
    codes and returns their fo)."""
    for b in reversed(range(BITS)):
        trial = code | (1 << b)
        keep = fo(trial) >= target
        code = np.where(keep, trial, code) if np.ndim(code) else (trial if keep else code)
    return code


def search(fo: Callable[[int], float], target: float) -> list[int]:
    """The two codes about target (one at the ends of the range), by approximate."""
    code = approximate(fo, target)
    return [c for c in (code, code + 1) if c in CODES]


def choose(fo: dict[int, dict[int, float]]) -> dict[int, int]:
    """Each mode's code from its two candidates and their fo: mode 1 the one nearer
    nominal; modes 2 and 3 the one whose ratio to the trimmed fo1 is nearer its
    target, of those within the fo window (else the nearer to nominal)."""
    def err(m, c):
        return fo[m][c] / FO_HZ[m] - 1

    codes = {1: min(fo[1], key=lambda c: abs(err(1, c)))}
    fo1 = fo[1][codes[1]]
    for m in (2, 3):
        ok = [c for c in fo[m] if abs(err(m, c)) <= FO_WINDOW]
        codes[m] = (min(ok, key=lambda c: abs(fo[m][c] / fo1 / RATIO[m] - 1)) if ok
                    else min(fo[m], key=lambda c: abs(err(m, c))))
    return codes
