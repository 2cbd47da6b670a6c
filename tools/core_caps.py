# ---------------------------------------------------------------------------
# core_caps.py        extracted net capacitance of the drawn core
# ---------------------------------------------------------------------------
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# Matched groups: schematic name, extracted name
GROUPS = [
    ("latch outputs", [(f"D{k}", f"d{k}") for k in range(4)]
                      + [(f"D{k}B", f"d{k}b") for k in range(4)]),
    ("clocks", [("CK", "ck"), ("CKB", "ckb")]),
    ("phases", [(f"P{k}", f"p{k}") for k in range(8)]),
    ("taps", [(f"Q{k}", f"q{k}") for k in range(8)]),
]


def value(text):
    text = text.lower()
    for suffix, scale in SUFFIX.items():
        if text.endswith(suffix):
            return float(text[:-1]) * scale
    return float(text)


def capacitors(path):
    """Every capacitor of the netlist as (net, net, farads), continuation lines joined."""
    lines = []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        if not line or line[0] not in "cC":
            continue
        name, a, b, c = line.split()[:4]
        yield a.lower(), b.lower(), value(c)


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


def spread_pct(values):
    mean = sum(values) / len(values)
    return max(abs(v - mean) for v in values) / mean * 100.0


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice"
    caps = net_caps(path)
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

    # coupling that switches with each latch
    pairs = pair_caps(path)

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
