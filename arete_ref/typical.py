import csv
import sys
from pathlib import Path

RUNS = Path("build") / "signoff"

# figure, bench, row, unit, scale; a tapped row gives one value a tap
TABLE = [
    ("VREF", "wake", "function_corners", "V", "vref"),
    ("drift, box 0-70 C", "vref", "drift", "ppm/C", None),
    ("supply current", "idd", "idd", "uA", None),
    ("power-down current", "idd", "idd_off", "nA", None),
    ("wake from en", "wake", "wake_enable", "us", None),
    ("PSRR at 1 kHz", "psrr", "psrr", "dB", None),
    ("OTA loop phase margin", "loop", "phase_margin", "deg", None),
    ("model against transistors", "model", "model_error", "%", None),
]
TAPS = {"sel=0": 0.6, "sel=1": 0.7}


class TableError(RuntimeError):
    pass


def read_values(bench):
    path = RUNS / f"arete_ref.sim.{bench}" / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing: make typical runs {bench} first")
    with open(path, encoding="ascii", newline="") as handle:
        return list(csv.DictReader(handle))


def cell(entries, row, scale):
    values = {}
    for entry in entries:
        if entry["row"] != row:
            continue
        corner, _, setting = entry["where"].partition(" ")
        if corner != "tt":
            continue
        value = float(entry["value"])
        if scale == "vref":
            value = TAPS[setting] * (1 + value / 100)
        values.setdefault(setting, []).append(value)
    if not values:
        raise TableError(f"row {row} has no value at tt")
    return values


def main():
    lines = [("figure at tt", "0.6 V tap", "0.7 V tap", "unit")]
    netlists = set()
    for name, bench, row, unit, scale in TABLE:
        entries = read_values(bench)
        netlists.update(entry["netlist"] for entry in entries if entry["row"] == row)
        values = cell(entries, row, scale)
        # the model prints one figure a tap, in tap order
        if set(values) == set(TAPS) and all(len(found) == 1 for found in values.values()):
            low, high = (f"{values[key][0]:.4g}" for key in TAPS)
        elif set(values) == {""} and len(values[""]) == 2 and row == "model_error":
            low, high = (f"{value:.4g}" for value in values[""])
        elif set(values) == {""} and len(values[""]) == 1:
            low = high = f"{values[''][0]:.4g}"
        else:
            raise TableError(f"row {row}: unexpected settings {sorted(values)}")
        lines.append((name, low, high, unit))

    widths = [max(len(line[column]) for line in lines) for column in range(4)]
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    print(f"signoff sim at tt, no mismatch; netlist as signoff labels it: {', '.join(sorted(netlists))}"
          " (the PTAT core extracted from its layout)")


if __name__ == "__main__":
    try:
        main()
    except (TableError, ValueError, KeyError) as error:
        print(f"typical: {error}", file=sys.stderr)
        sys.exit(1)
