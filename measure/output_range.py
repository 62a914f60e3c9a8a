"""Output range: the nominal current of each range setting and the outputs' ratio to it."""

import math

UNIT_CURRENT = 2.5e-6  # range 00b
RANGES = (0, 1, 2, 3)


class RangeError(ValueError):
    pass


def nominal_current(range_code):
    """2.5 uA times 2^range, for range codes 0 to 3."""
    if isinstance(range_code, bool) or range_code not in RANGES:
        raise RangeError(f"no range code {range_code!r}")
    return UNIT_CURRENT * 2 ** range_code


def ratios(currents, range_code):
    """Each sunk current as a share of its range's nominal current.

    Every current must be a finite number above zero, and at least one must be given."""
    currents = list(currents)
    if not currents:
        raise RangeError("no output current")
    for current in currents:
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
            raise RangeError(f"not a sunk current: {current!r}")
    nominal = nominal_current(range_code)
    return [current / nominal for current in currents]
