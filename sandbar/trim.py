import math
import re
import sys
from pathlib import Path

import numpy as np

from sandbar.waveform import MeasureError

ASSUMED_Q = 3.924  # Q of the biquad fitted to the whole-circuit run on transistors at tt (sandbar-biquad, Results)
CONDITIONS = {"frequency_hz": (100e3, 1.0), "temp_c": (27.0, 0.5), "vdd_v": (1.2, 0.005)}  # value, tolerance
KEYS = ("phase_deg", *CONDITIONS)
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
MID_CODE = 8
CODES = 16
TABLE = Path(__file__).with_name("trim_table.txt")


def frequency_ratio(phase_deg, q):
    """f0 over the test frequency from the band-pass phase there, output leading input positive."""
    try:
        phase_deg, q = float(phase_deg), float(q)
    except (TypeError, ValueError):
        raise MeasureError(f"the phase {phase_deg!r} or Q {q!r} is not a number") from None
    if not math.isfinite(phase_deg) or abs(phase_deg) >= 90:
        raise MeasureError(f"the phase {phase_deg} deg is outside the band-pass range of -90 to 90 deg")
    if not math.isfinite(q) or q <= 0:
        raise MeasureError(f"the assumed Q {q} is not positive")

    # tan(phase) = Q (x - 1/x) with x = f0/f
    slope = math.tan(math.radians(phase_deg)) / q
    return (slope + math.sqrt(slope * slope + 4)) / 2


def code_for(phase_deg, q=ASSUMED_Q, mid=8, step=0.01, codes=16):
    """The trim code whose predicted f0 is nearest the test frequency, clamped to the code range."""
    if not math.isfinite(step) or step <= 0:
        raise MeasureError(f"the trim step {step} is not positive")
    if int(codes) != codes or codes < 1 or int(mid) != mid or not 0 <= mid < codes:
        raise MeasureError(f"the mid code {mid} is not one of {codes} codes")
    ratio = frequency_ratio(phase_deg, q)

    # f0(code) = f0(mid) (1 + step (code - mid)) is linear in code, so rounding gives the nearest f0
    exact = mid + (1 / ratio - 1) / step
    return int(min(max(math.floor(exact + 0.5), 0), codes - 1))


def read_table(path=TABLE):
    """f0 over f0 at mid code for each trim code, from the characterised code table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trim code table")
    try:
        rows = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read the trim code table ({error})") from None
    if rows.shape != (CODES, 2):
        raise MeasureError(f"{path}: the trim code table holds {rows.shape[0]} rows of {rows.shape[1]} columns, "
                           f"not {CODES} of code and f0")
    codes, f0_hz = rows.T
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"{path}: the trim code table does not list codes 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(f0_hz)) or not np.all(f0_hz > 0):
        raise MeasureError(f"{path}: the trim code table has an f0 that is not a positive number")
    if not np.all(np.diff(f0_hz) > 0):
        raise MeasureError(f"{path}: f0 in the trim code table does not rise with the code")
    return f0_hz / f0_hz[MID_CODE]


def read_measurement(path):
    """The phase of a production measurement, once its conditions are those of the trim."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such measurement file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the measurement ({error})") from None

    # NAME = VALUE LINES
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ASSIGNMENT.fullmatch(line)
        if not match or match[1] not in KEYS:
            raise MeasureError(f"{path}:{number}: unexpected line '{line.strip()}'")
        name, word = match.groups()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number ('{word}')") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value

    # TRIM CONDITIONS
    missing = [name for name in KEYS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for name, (wanted, tolerance) in CONDITIONS.items():
        if abs(values[name] - wanted) > tolerance:
            raise MeasureError(f"{path}: {name} = {values[name]:g}, the trim is measured at {wanted:g} within {tolerance:g}")
    return values["phase_deg"]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        sys.exit("usage: python3 -m sandbar.trim FILE")
    try:
        code = code_for(read_measurement(arguments[0]))
    except MeasureError as error:
        sys.exit(f"trim: {error}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
