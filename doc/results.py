# ============================================================================
# results.py                 datasheet result tables from named runs
# ============================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_1v80_27C", "ss_1v71_m20C", "ff_1v89_70C")

GROUPS = [
    ("Amplifier", "The table below gives the amplifier rows, from the pulse, noise and loop benches.",
     ["gain", "peaking", "return", "linearity", "feedback_time_constant", "noise", "noise_typical",
      "stability"]),
    ("Whole channel", "The table below gives the rows of the whole channel, from the channel and "
     "start-up benches.",
     ["count_typical", "count", "idle", "calibration_time", "startup", "reference_startup", "power"]),
    ("Calibration over mismatch", "The table below gives the calibration rows, each over the ten "
     "fixed-seed mismatch samples of every corner.",
     ["offset", "offset_stretch", "offset_untrimmed", "trim_range", "first_decision"]),
    ("Pulse rows over mismatch", "The table below gives the pulse rows over the same ten samples, "
     "from the pulse_mismatch bench.",
     ["feedback_time_constant_mismatch", "return_mismatch", "gain_mismatch", "linearity_mismatch"]),
    ("Bench accuracy and pulse train", "The table below gives the convergence of the transient "
     "setting against a tight reference, and the rows of a 1 Mcps pulse train on one pixel.",
     ["convergence", "train_count", "train_baseline", "train_tau"]),
    ("Model and search logic", "The table below gives the model's agreement with the transistors "
     "and the rows of the search logic, whose benches run once.",
     ["model_gain", "logic_bench", "logic_reset", "logic_routing", "logic_setup", "logic_hold"]),
]


class ResultError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_rows(config):
    """Limits and units of every row of a configuration and its includes."""
    rows = {}
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(read_rows(include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """Values of a run by row and corner, every sample kept."""
    path = Path(path)
    if not path.exists():
        raise ResultError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultError(f"{path}: no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0].split("/")[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultError(f"{path}: value {record['value']!r} of {record['row']} is not a number")
            values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise ResultError(f"{path}: no values")
    return values


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = "exactly " + number(low) if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def meets(spec, value):
    return ((spec.get("min") is None or value >= spec["min"])
            and (spec.get("max") is None or value <= spec["max"]))


def cell(spec, values):
    """One corner's figure, or the range over its samples with how many meet the row."""
    if not values:
        return "\\-"
    if len(values) == 1:
        return number(values[0])
    text = f"{number(min(values))} to {number(max(values))}"
    if "samples" in spec and (spec.get("min") is not None or spec.get("max") is not None):
        text += f", {sum(meets(spec, value) for value in values)} of {len(values)} met"
    return text


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(sentence, names, rows, extracted, schematic):
    lines = [sentence, "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 24 14 12 12 12 12 10", "",
             "   * - Row", "     - Limit", "     - tt schematic", "     - tt extracted",
             "     - ss extracted", "     - ff extracted", "     - Unit"]
    for name in names:
        if name not in rows:
            raise ResultError(f"row {name} is in no configuration")
        spec = rows[name]
        cells = [cell(spec, schematic.get((name, CORNERS[0]), []))]
        cells += [cell(spec, extracted.get((name, corner), [])) for corner in CORNERS]
        lines.append(f"   * - {name}")
        lines += [f"     - {text}" for text in [limit_text(spec)] + cells + [spec.get("unit", "")]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's result tables.")
    parser.add_argument("extracted", help="values.csv of `signoff run signoff/pixel.toml`")
    parser.add_argument("schematic", help="values.csv of the schematic run at tt_1v80_27C")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--extracted-name", required=True, help="command of the extracted run")
    parser.add_argument("--schematic-name", required=True, help="command of the schematic run")
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows("signoff/pixel.toml")
        extracted = read_values(arguments.extracted)
        schematic = read_values(arguments.schematic)
        lines = [f".. Written by doc/results.py from the values of `{arguments.extracted_name}`",
                 f".. (extracted columns) and `{arguments.schematic_name}` (schematic column).",
                 ""]
        for number_, (title, sentence, names) in enumerate(GROUPS, 1):
            heading = f"5.{number_} {title}"
            lines += [heading, "-" * len(heading), ""] + table(sentence, names, rows, extracted, schematic) + [""]
    except ResultError as error:
        raise SystemExit(f"results: {error}")
    Path(arguments.output).write_text("\n".join(lines))
    print(f"results: wrote {arguments.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
