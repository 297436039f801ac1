import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from typing import NamedTuple

TARGET = 2.40e9
CODES = (8, 24)
LOWEST_CODE = 0
HIGHEST_CODE = 31
PLAUSIBLE = (1.6e9, 3.2e9)


@dataclass(frozen=True)
class Fit:
    intercept: float
    slope: float

    def frequency(self, code):
        inverse_square = self.intercept + self.slope * code
        if not inverse_square > 0:
            raise ValueError(f"the fit gives no frequency at code {code}")
        return 1 / math.sqrt(inverse_square)

    def code(self, frequency):
        return (1 / frequency**2 - self.intercept) / self.slope


class Choice(NamedTuple):
    code: int
    frequency: float
    within_range: bool


def _plausible(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value!r} is not a finite positive frequency")
    low, high = PLAUSIBLE
    if not low <= value <= high:
        raise ValueError(
            f"{name} = {value / 1e9:.4g} GHz lies outside {low / 1e9:g} to {high / 1e9:g} GHz "
            "(check for the 4.8 GHz input tone or a wrong unit)"
        )
    return value


def fit(f_low_code, f_high_code, codes=CODES):
    """Line of 1/f^2 against the code through two free-running frequencies."""
    low_code, high_code = codes
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise ValueError(f"code {code!r} is not an integer")
    if not LOWEST_CODE <= low_code < high_code <= HIGHEST_CODE:
        raise ValueError(f"codes {codes} must rise within {LOWEST_CODE} to {HIGHEST_CODE}")
    f_low_code = _plausible(f_low_code, f"f({low_code})")
    f_high_code = _plausible(f_high_code, f"f({high_code})")
    if not f_low_code > f_high_code:
        raise ValueError(
            f"f({low_code}) = {f_low_code / 1e9:.6g} GHz must lie above f({high_code}) = "
            f"{f_high_code / 1e9:.6g} GHz, because a higher code adds capacitance"
        )

    slope = (f_high_code**-2 - f_low_code**-2) / (high_code - low_code)
    line = Fit(intercept=f_low_code**-2 - slope * low_code, slope=slope)
    if not line.intercept > 0:
        raise ValueError(
            f"f({low_code}) and f({high_code}) are too far apart for the trim, "
            f"the fit gives no frequency at code {LOWEST_CODE}"
        )
    return line


def choose(line, target=TARGET):
    """Code whose predicted frequency is nearest the target, clamped to the trim range."""
    target = _plausible(target, "target")
    real = line.code(target)
    within = LOWEST_CODE <= real <= HIGHEST_CODE

    # 1/f^2 is linear in the code, so the nearest code in frequency can differ from round(real)
    candidates = sorted({
        min(max(math.floor(real), LOWEST_CODE), HIGHEST_CODE),
        min(max(math.ceil(real), LOWEST_CODE), HIGHEST_CODE),
    })
    code = min(candidates, key=lambda candidate: abs(line.frequency(candidate) - target))
    return Choice(code, line.frequency(code), within)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m brudiv.trim",
        description="Trim code from the free-running frequencies at codes 8 and 24.",
    )
    parser.add_argument("f_low_code", type=float, metavar="F8", help="free-running frequency at code 8 (Hz)")
    parser.add_argument("f_high_code", type=float, metavar="F24", help="free-running frequency at code 24 (Hz)")
    parser.add_argument("--target", type=float, default=TARGET, help="target frequency (Hz)")
    args = parser.parse_args(argv)

    try:
        line = fit(args.f_low_code, args.f_high_code)
        choice = choose(line, args.target)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    place = "inside" if choice.within_range else "outside"
    print(f"1/f^2      {line.intercept:.6e} + {line.slope:.6e} * code (s^2)")
    print(f"f({LOWEST_CODE})       {line.frequency(LOWEST_CODE) / 1e9:.6f} GHz")
    print(f"f({HIGHEST_CODE})      {line.frequency(HIGHEST_CODE) / 1e9:.6f} GHz")
    print(f"code       {choice.code}")
    print(f"predicted  {choice.frequency / 1e9:.6f} GHz")
    print(f"target     {args.target / 1e9:.6f} GHz, {place} the trim range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
