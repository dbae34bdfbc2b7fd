import argparse
import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from sandbar.waveform import MeasureError

ASSUMED_Q = 3.924  # Q of the biquad fitted to the whole-circuit run on transistors at tt (sandbar-biquad, Results)
TEST_HZ = 100e3
CONDITIONS = {"frequency_hz": (TEST_HZ, 1.0), "temp_c": (27.0, 0.5), "vdd_v": (1.2, 0.005)}  # value, tolerance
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

    # tan(phase) = Q (x - 1/x) with x = f0/f, whose root lies between 1/(1 + |slope|) and 1 + |slope|
    slope = math.tan(math.radians(phase_deg)) / q
    if slope == 0:
        return 1.0
    bound = 1 + abs(slope)
    return brentq(lambda x: x - 1 / x - slope, 1 / bound, bound, xtol=1e-15)


def code_for(phase_deg, q=ASSUMED_Q, table=TABLE):
    """The code of the table whose predicted f0 lies nearest the test frequency."""
    ratios = read_table(table)
    measured = frequency_ratio(phase_deg, q)

    # TRIM RANGE
    # Up to half the end step beyond either end the end code is still the nearest; further out no code trims the part.
    lowest = ratios[0] - (ratios[1] - ratios[0]) / 2
    highest = ratios[-1] + (ratios[-1] - ratios[-2]) / 2
    needed = 1 / measured
    if not lowest <= needed <= highest:
        raise MeasureError(f"f0 at mid code reads {measured * TEST_HZ / 1e3:.2f} kHz ({100 * (measured - 1):+.2f}%), "
                           f"outside the {TEST_HZ / highest / 1e3:.2f} to {TEST_HZ / lowest / 1e3:.2f} kHz "
                           f"that the trim codes bring to {TEST_HZ / 1e3:g} kHz")

    # NEAREST CODE
    predicted = measured * TEST_HZ * ratios
    return int(np.argmin(np.abs(predicted - TEST_HZ)))


def read_table(path=TABLE):
    """f0 over f0 at mid code for each trim code, from the characterised code table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trim code table")
    # An empty table reads as no rows, which the shape check below reports.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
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
    parser = argparse.ArgumentParser(prog="python3 -m sandbar.trim",
                                     description="Trim code from the phase measured at mid code.")
    parser.add_argument("measurement", metavar="FILE", help="the tester's measurement file")
    parser.add_argument("--table", default=TABLE, help="the characterised code table (default: the delivered one)")
    arguments = parser.parse_args(arguments)
    try:
        code = code_for(read_measurement(arguments.measurement), table=arguments.table)
    except MeasureError as error:
        sys.exit(f"trim: {error}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
