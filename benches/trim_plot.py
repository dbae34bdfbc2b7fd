import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def read(path):
    """f0 before and after trim by corner, from a sign-off run's values table."""
    found = {row: {corner: [] for corner in CORNERS} for row in ("f0_before_trim", "f0_after_trim")}
    with open(path) as table:
        for record in csv.DictReader(table):
            if record["row"] in found:
                corner = record["where"].split()[0]
                if corner not in CORNERS:
                    sys.exit(f"trim plot: unknown corner in '{record['where']}'")
                found[record["row"]][corner].append(float(record["value"]))
    for row, corners in found.items():
        for corner, values in corners.items():
            if not values:
                sys.exit(f"trim plot: {path} has no {row} at {corner}")
    return found


def main(values, picture, run):
    found = read(values)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        for offset, row, marker in ((-0.12, "f0_before_trim", "x"), (0.12, "f0_after_trim", "o")):
            values = found[row][corner]
            label = ("mid code" if row == "f0_before_trim" else "after trim") if index == 0 else None
            axis.plot([index + offset] * len(values), values, marker, color="C0" if marker == "x" else "C1",
                      label=label, alpha=0.8)
    axis.axhspan(98, 102, color="green", alpha=0.08)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("f0 (kHz), model")
    axis.set_title(f"mismatch samples, {run}", fontsize=9)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: trim_plot.py VALUES_CSV PICTURE RUN")
    main(*sys.argv[1:])
