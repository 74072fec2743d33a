#!/usr/bin/env python3
# Datasheet table generator

import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOT_RUN = "not yet run"


def fail(message):
    print(f"datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def number(value):
    """Three significant digits, keeping a trailing zero (19.0, 1.40)."""
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}".replace("-", "−")


def bound(value):
    return format(value, "g").replace("-", "−")


def unit_text(unit):
    if unit.startswith("u") and len(unit) > 1:
        return "µ" + unit[1:]
    return unit


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{bound(low)} to {bound(high)}"
    elif high is not None:
        text = f"≤ {bound(high)}"
    elif low is not None:
        text = f"≥ {bound(low)}"
    else:
        fail(f"row {spec['name']} has no limit")
    corners = spec.get("corners")
    if corners and len(corners) == 1:
        text += f" ({corners[0]})"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def folder(where):
    return re.sub(r"[ =]", "_", where)


def read_specs(paths):
    specs = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                specs[spec["name"]] = spec
    return specs


def read_values(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                fail(f"{path}:{line}: five fields expected")
            row, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                fail(f"{path}:{line}: '{value}' is not a number")
            values.setdefault(row, []).append(
                {"where": where, "value": value, "unit": unit, "netlist": netlist})
    return values


def read_added(path):
    added = {}
    with open(path, newline="") as handle:
        rows = [fields for fields in csv.reader(handle)
                if fields and not fields[0].startswith("#")]
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist", "run"]:
        fail(f"{path}: unexpected header {rows[0] if rows else None}")
    for fields in rows[1:]:
        if len(fields) != 6:
            fail(f"{path}: six fields expected in {fields}")
        row, where, value, unit, netlist, run = fields
        if value.strip():
            try:
                value = float(value)
            except ValueError:
                fail(f"{path}: '{value}' is not a number")
            if netlist not in ("schematic", "extracted", "model"):
                fail(f"{path}: {row} {where} needs its netlist (schematic, extracted or model)")
        else:
            value = None
        added[(row, where)] = {"value": value, "unit": unit, "netlist": netlist, "run": run}
    return added


def run_text(spec, entries, spec_dir):
    bench = spec["figure"].split(".")[0]
    corners, samples = [], []
    for entry in entries:
        if not os.path.isdir(os.path.join(spec_dir, bench, folder(entry["where"]))):
            fail(f"no run folder {bench}/{folder(entry['where'])} for {spec['name']}")
        match = re.match(r"typ sample (\d+)$", entry["where"])
        if match:
            samples.append(int(match.group(1)))
        else:
            corners.append(entry["where"].split()[0])
    parts = list(corners)
    if samples:
        samples.sort()
        parts.append(f"samples {samples[0]}–{samples[-1]}" if len(samples) > 1 else f"sample {samples[0]}")
    return f"`{bench}` {', '.join(parts)}"


# Benches whose figures come from the real-number model
MODEL_BENCHES = {"model", "model_mismatch"}


# Benches whose deck holds ptat_core, which every run simulates from its layout extraction
CORE_BENCHES = {"typ", "drift", "offset", "wake", "pd", "pd_vddd", "collector", "core"}


def table_row(spec, entries, parameter, conditions, spec_dir):
    unit = spec.get("unit", "")
    model = spec["figure"].split(".")[0] in MODEL_BENCHES
    if not entries:
        source = "model" if model else "–"
        return [parameter, conditions, "", NOT_RUN, "", limit_text(spec), unit_text(unit), source, "–"], True
    for entry in entries:
        if entry["unit"] != unit:
            fail(f"{spec['name']}: unit {entry['unit']} in the run, {unit} in the limits")
    numbers = [entry["value"] for entry in entries]
    typical = [entry["value"] for entry in entries
               if entry["where"].split()[0] == "typ" and "sample" not in entry["where"]]
    low, typ, high = "", "", ""
    if len(entries) == 1:
        if typical:
            typ = number(typical[0])
        elif spec.get("max") is not None:
            high = number(numbers[0])
        else:
            low = number(numbers[0])
    else:
        low, high = number(min(numbers)), number(max(numbers))
        if typical:
            typ = number(typical[0])
    sources = sorted({entry["netlist"] for entry in entries})
    # signoff reports a run with the drawn core as schematic: name the core's extraction
    if spec["figure"].split(".")[0] in CORE_BENCHES:
        sources = [f"{s}, core extracted" if s == "schematic" else s for s in sources]
    source = "model" if model else ", ".join(sources)
    return [parameter, conditions, low, typ, high, limit_text(spec), unit_text(unit), source,
            run_text(spec, entries, spec_dir)], False


def added_row(spec, entry, where, parameter, conditions):
    unit = spec.get("unit", "")
    if entry["unit"] != unit:
        fail(f"{spec['name']} {where}: unit {entry['unit']} added, {unit} in the limits")
    low, typ, high = "", "", ""
    if entry["value"] is None:
        typ = NOT_RUN
        source = "–"
    else:
        source = entry["netlist"]
        if source == "schematic" and spec["figure"].split(".")[0] in CORE_BENCHES:
            source = "schematic, core extracted"
        if where == "typ":
            typ = number(entry["value"])
        elif spec.get("max") is not None:
            high = number(entry["value"])
        else:
            low = number(entry["value"])
    judged = where in spec.get("corners", [where])
    limit = limit_text(spec) if judged else f"not judged at {where}"
    return [parameter, conditions, low, typ, high, limit, unit_text(unit), source, entry["run"]], entry["value"] is None


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run's values.csv")
    parser.add_argument("spec_dir", nargs="?",
                        default=os.path.join(ROOT, "build", "signoff", "mocshuntsar", "spec"))
    parser.add_argument("--run", required=True, help="the run that made values.csv, as the datasheet names it")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "mocshuntsar.limits.toml"))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "mocshuntsar.toml"))
    parser.add_argument("--template", default=os.path.join(ROOT, "tools", "datasheet.md.in"))
    parser.add_argument("--added", default=os.path.join(ROOT, "tools", "datasheet_added.csv"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args()

    # Read the rows, the run and the added figures
    specs = read_specs([args.limits, args.config])
    values_path = os.path.join(args.spec_dir, "values.csv")
    print(f"datasheet: reading {values_path}")
    values = read_values(values_path)
    added = read_added(args.added)
    with open(args.template) as handle:
        template = handle.read().splitlines()

    # Fill the template
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "From", "Run"]
    output, used, missing = [], set(), []
    for line in template:
        match = re.match(r"@(row|added) (\S+)(?: (\S+))? \| (.+?) \| (.+)$", line)
        if line.startswith("@") and not match and line.strip() != "@header":
            fail(f"{args.template}: unreadable line {line}")
        if line.strip() == "@header":
            output.append("| " + " | ".join(header) + " |")
            output.append("|" + "---|" * len(header))
            continue
        if match:
            kind, name, where, parameter, conditions = match.groups()
            if name not in specs:
                fail(f"{args.template}: no row {name} in the limits or the configuration")
            if kind == "row":
                cells, absent = table_row(specs[name], values.get(name, []), parameter, conditions, args.spec_dir)
            else:
                if (name, where) not in added:
                    fail(f"{args.added}: no figure for {name} at {where}")
                cells, absent = added_row(specs[name], added[(name, where)], where, parameter, conditions)
            if absent:
                missing.append(f"{name}" + (f" {where}" if where else ""))
            used.add(name)
            output.append("| " + " | ".join(cells) + " |")
            continue
        output.append(line.replace("@RUN@", args.run))
    text = "\n".join(output) + "\n"

    # Write it and report
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {args.output} ({len(used)} rows)")
    for name in missing:
        print(f"datasheet: {name} printed as '{NOT_RUN}'")
    left = sorted(set(specs) - used)
    locked = sorted(set(read_specs([args.limits])) - used)
    if locked:
        print(f"datasheet: locked rows not in the datasheet: {', '.join(locked)}")
    print(f"datasheet: {len(left)} rows of the configuration not in the datasheet")


if __name__ == "__main__":
    main()
