#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_tables.py results tables of the datasheet from a sign-off run
# ---------------------------------------------------------------------------
"""Usage:
  datasheet_tables.py RUN_LABEL DATASHEET.rst VALUES.csv...

Rewrites the tables between the `.. results begin` and `.. results end`
markers of the datasheet from the values.csv files of `signoff run`. Each
row gives the limit, the typical figure (tt, nominal or the seeds' range),
the worst figure with its corner, and where the figure comes from."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. results begin"
END = ".. results end"

# Where each bench's figures come from
SOURCE = {
    "count": "transistors, extracted core",
    "startup": "transistors, extracted core",
    "spur": "transistors, extracted core",
    "power": "transistors, extracted core",
    "periods": "transistors, extracted core",
    "phases": "input buffer and extracted core",
    "escape": "input buffer and extracted core",
    "noise": "estimate, extracted core",
    "model": "model and extracted core",
    "logic": "Icarus, RTL",
    "flow": "OpenROAD, routed RTL",
    "core_caps": "extracted core",
}

# What a row measures, where its name alone does not say
MEASURES = {
    "phase_steps": "rising edges of OUT",
}


def specs():
    """Every [[spec]] row of the configurations, by name."""
    rows = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def values(paths):
    by_row = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["value"] == "":
                    continue
                by_row.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return by_row


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(spec):
    parts = []
    if "min" in spec and "max" in spec and spec["min"] == spec["max"]:
        return f"= {number(spec['min'])}"
    if "min" in spec:
        parts.append(f">= {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"<= {number(spec['max'])}")
    return ", ".join(parts)


def typical(found):
    at_tt = [value for where, value in found if where.split()[0] == "tt"]
    chosen = at_tt or [value for _, value in found]
    low, high = number(min(chosen)), number(max(chosen))
    return low if low == high else f"{low} to {high}"


def worst(spec, found):
    if "max" in spec:
        where, value = max(found, key=lambda item: item[1])
    else:
        where, value = min(found, key=lambda item: item[1])
    corner = re.sub(r"fin=(\d+)\.0", lambda m: f"{float(m.group(1)) / 1e9:g} GHz", where)
    return number(value), corner


def met(spec, found):
    return all(("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])
               for _, value in found)


def table(title, names, rows, found):
    lines = [title, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit", "     - Typical", "     - Worst",
             "     - Worst at", "     - Source", "     - Status"]
    for name in names:
        spec = rows[name]
        bench = spec["figure"].split(".")[0]
        status = "stretch, " if spec.get("stretch") else ""
        if name not in found:
            cells = [spec["name"], limit_text(spec), spec.get("unit", ""), "", "", "",
                     SOURCE.get(bench, bench), status + "not measured"]
        else:
            value, where = worst(spec, found[name])
            cells = [spec["name"], limit_text(spec), spec.get("unit", ""), typical(found[name]), value, where,
                     SOURCE.get(bench, bench), status + ("met" if met(spec, found[name]) else "missed")]
        if name in MEASURES:
            cells[0] += f" ({MEASURES[name]})"
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    label, sheet, paths = sys.argv[1], Path(sys.argv[2]), sys.argv[3:]
    rows, found = specs(), values(paths)
    limits = {spec["name"] for spec in tomllib.loads(
        (ROOT / "signoff" / "awarot.limits.toml").read_text()).get("spec", [])}
    locked = [name for name in rows if name in limits]
    own = [name for name in rows if name not in limits]

    body = [BEGIN, "", f".. Written by tools/datasheet_tables.py from {label}.", ""]
    body += table("The rows of the specification are listed first.", locked, rows, found)
    body += [""]
    body += table("The design's own rows follow.", own, rows, found)
    body += ["", END]

    text = sheet.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    sheet.write_text(text[:start] + "\n".join(body) + text[stop:])


if __name__ == "__main__":
    main()
