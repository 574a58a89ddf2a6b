"""Search for the load-trim code that brings the clock nearest its target."""

import math
from dataclasses import dataclass, field

TARGET_MHZ = 10.44
NOMINAL_CODE = 8
CODES = range(16)
MAXIMUM_RUNS = 7


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    freq_mhz: float
    error_pct: float
    untrimmed_pct: float
    runs: int
    tried: dict = field(default_factory=dict)


def signed_error_pct(freq_mhz, target=TARGET_MHZ):
    return (freq_mhz - target) / target * 100


def best_code(tried, target=TARGET_MHZ):
    """The tried code nearest the target, and on a tie the one nearer the nominal code."""
    if not tried:
        raise TrimError("no code has been tried")
    return min(tried, key=lambda code: (abs(tried[code] - target) / target, abs(code - NOMINAL_CODE), code))


def runner(frequency_of, tried):
    """A run of one code that records its frequency in tried, and refuses one that is not a frequency."""
    def run(code):
        freq = float(frequency_of(code))
        if not math.isfinite(freq) or freq <= 0:
            raise TrimError(f"code {code} gave a frequency of {freq} MHz")
        tried[code] = freq
    return run


def result(tried, target=TARGET_MHZ):
    best = best_code(tried, target)
    return TrimResult(
        code=best,
        freq_mhz=tried[best],
        error_pct=abs(signed_error_pct(tried[best], target)),
        untrimmed_pct=signed_error_pct(tried[NOMINAL_CODE], target),
        runs=len(tried),
        tried=tried,
    )


def search(frequency_of, target=TARGET_MHZ):
    """Bisect the code from the nominal one, then try the untried neighbours of the best code.

    frequency_of(code) returns the clock frequency in MHz, which rises with the code.
    """
    tried = {}
    run = runner(frequency_of, tried)

    # Bisection over the four bits
    code, step = NOMINAL_CODE, NOMINAL_CODE // 2
    while True:
        run(code)
        if step == 0:
            break
        code += step if tried[code] < target else -step
        step //= 2

    # Neighbours of the best code
    while len(tried) < MAXIMUM_RUNS:
        best = best_code(tried, target)
        toward = 1 if tried[best] < target else -1
        untried = [code for code in (best + toward, best - toward) if code in CODES and code not in tried]
        if not untried:
            break
        run(untried[0])

    return result(tried, target)


def walk(frequency_of, step_pct, target=TARGET_MHZ):
    """Predict the code from the nominal one and the usual step, then walk one code at a time.

    The walk stops once two neighbouring codes bracket the target, or at the end of the
    codes, and the nearer one wins. With the right step it costs two or three runs where
    the bisection costs five to seven, and it finds the same code for any table that rises
    with the code.
    """
    tried = {}
    run = runner(frequency_of, tried)

    # Prediction from the nominal code
    run(NOMINAL_CODE)
    nominal = tried[NOMINAL_CODE]
    guess = NOMINAL_CODE + round(math.log(target / nominal) / math.log(1 + step_pct / 100))
    code = min(max(guess, CODES[0]), CODES[-1])
    if code not in tried:
        run(code)

    # Walk until the target is bracketed
    toward = 1 if tried[code] < target else -1
    while code + toward in CODES:
        below, above = sorted((code, code + toward))
        if below in tried and above in tried and tried[below] <= target <= tried[above]:
            break
        code += toward
        if code not in tried:
            run(code)
        if (tried[code] < target) != (toward == 1):
            break

    return result(tried, target)
