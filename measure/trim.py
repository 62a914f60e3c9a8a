"""Trim code search: the code whose current lies nearest the target."""


class TrimError(ValueError):
    pass


def nearest_code(measure, target, codes=range(16)):
    """Code whose measured current lies nearest target, for a current that falls as the code rises.

    measure(code) returns the current. A bisection finds the two codes around target, and both are
    measured, so that the nearer one wins. A current that rises with the code, or a target outside
    the range, raises TrimError."""
    codes = list(codes)
    low, high = codes[0], codes[-1]
    cache = {}

    def current(code):
        if code not in cache:
            value = float(measure(code))
            if not value > 0:
                raise TrimError(f"code {code} gave no current")
            cache[code] = value
        return cache[code]

    if current(low) <= current(high):
        raise TrimError("the current does not fall as the code rises")
    if not current(high) <= target <= current(low):
        raise TrimError(f"target {target:g} outside {current(high):g} to {current(low):g}")
    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) >= target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(current(code) - target))
    return best, current(best), dict(cache)
