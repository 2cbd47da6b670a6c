# ---------------------------------------------------------------------------
# core_caps.py        extracted net capacitance of the drawn core
# ---------------------------------------------------------------------------
import argparse
import os
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# Matched groups: schematic name, extracted name
GROUPS = [
    ("latch outputs", [(f"D{k}", f"d{k}") for k in range(4)]
                      + [(f"D{k}B", f"d{k}b") for k in range(4)]),
    ("clocks", [("CK", "ck"), ("CKB", "ckb")]),
    ("mux node", [("X", "x")]),
    ("phases", [(f"P{k}", f"p{k}") for k in range(8)]),
    ("taps", [(f"Q{k}", f"q{k}") for k in range(8)]),
]

# Ring links: the two wires from latch k to the next one, the last being the wrap
LINKS = [(f"{k}-{(k + 1) % 4}", f"d{k}", f"d{k}b") for k in range(4)]


def value(text):
    text = text.lower()
    for suffix, scale in SUFFIX.items():
        if text.endswith(suffix):
            return float(text[:-1]) * scale
    return float(text)


def cards(path):
    """Netlist lines with continuation lines joined."""
    lines = []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def capacitors(path):
    """Every capacitor of the netlist as (net, net, farads)."""
    for line in cards(path):
        if not line or line[0] not in "cC":
            continue
        name, a, b, c = line.split()[:4]
        yield a.lower(), b.lower(), value(c)


def device_count(path):
    """Transistors of the extracted netlist, one for each finger."""
    return sum(1 for line in cards(path) if line[:1] in ("x", "X", "m", "M"))


def net_caps(path):
    """Total capacitance of each net in farads: ground and coupling capacitors summed."""
    caps = {}
    for a, b, c in capacitors(path):
        for net in (a, b):
            caps[net] = caps.get(net, 0.0) + c
    return caps


def pair_caps(path):
    """Coupling between each pair of nets in farads, keyed by the sorted pair."""
    pairs = {}
    for a, b, c in capacitors(path):
        if a != b:
            key = tuple(sorted((a, b)))
            pairs[key] = pairs.get(key, 0.0) + c
    return pairs


def link_mutuals(path):
    """Coupling between the two wires of each ring link in farads, in ring order."""
    pairs = pair_caps(path)
    return [(name, pairs.get(tuple(sorted((a, b))), 0.0)) for name, a, b in LINKS]


def spread_pct(values):
    mean = sum(values) / len(values)
    return max(abs(v - mean) for v in values) / mean * 100.0


def layout_area(gds, cell="core"):
    """Width and height of the top cell's bounding box in um, or None without
    KLayout's module."""
    try:
        import klayout.db as db
    except ImportError:
        return None
    layout = db.Layout()
    layout.read(gds)
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    parser.add_argument("--gds", default="build/layout/core.gds")
    args = parser.parse_args()

    if not os.path.isfile(args.netlist):
        print(f"no extracted netlist at {args.netlist}: run signoff extract signoff/core.toml core")
        return 1
    caps = net_caps(args.netlist)
    missing = [net for _, pairs in GROUPS for _, net in pairs if net not in caps]
    if missing:
        print("missing nets: " + " ".join(missing))
        return 1
    print(f"{'Net':<12} {'C (fF)':>8} {'from mean':>10}")
    for group, pairs in GROUPS:
        values = [caps[net] for _, net in pairs]
        mean = sum(values) / len(values)
        print(f"-- {group}, mean {mean * 1e15:.3f} fF, spread {spread_pct(values):.2f} %")
        for (label, net), v in zip(pairs, values):
            print(f"{label:<12} {v * 1e15:8.3f} {(v - mean) / mean * 100:+9.2f} %")

    # coupling between the two wires of each link
    mutuals = link_mutuals(args.netlist)
    values = [c for _, c in mutuals]
    print()
    print(f"Ring links, mutual capacitance between the two wires, spread {spread_pct(values):.2f} %")
    mean = sum(values) / len(values)
    for name, c in mutuals:
        print(f"{name:<12} {c * 1e15:8.3f} {(c - mean) / mean * 100:+9.2f} %")

    # coupling that switches with each latch
    pairs = pair_caps(args.netlist)

    def coupling(a, b):
        return pairs.get(tuple(sorted((a, b))), 0.0) * 1e15

    print()
    print("Coupling of each latch's outputs (fF)")
    print(f"{'Latch':<6} {'D-DB':>6} {'D-CK':>6} {'D-CKB':>6} {'DB-CK':>6} {'DB-CKB':>6}")
    for k in range(4):
        d, db = f"d{k}", f"d{k}b"
        row = [coupling(d, db), coupling(d, "ck"), coupling(d, "ckb"),
               coupling(db, "ck"), coupling(db, "ckb")]
        print(f"{k:<6} " + " ".join(f"{v:6.2f}" for v in row))

    print()
    print(f"Devices: {device_count(args.netlist)}")
    size = layout_area(args.gds) if os.path.isfile(args.gds) else "no layout"
    if size == "no layout":
        print(f"Area: not computed, no layout at {args.gds}")
    elif size is None:
        print("Area: not computed, KLayout's Python module is missing")
    else:
        width, height = size
        print(f"Area: {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
