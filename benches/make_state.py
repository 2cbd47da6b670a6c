#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_state.py       writes state.spice, the benches' start state
# ---------------------------------------------------------------------------
"""Writes benches/state.spice: .ic lines that set every state element of the
macro from deck parameters rb0..rb7 (ring bits), mode0, mode1 (mode register)
and ramp (1: supply ramp, every node starts at 0 V)."""

from pathlib import Path

HIGH = "{(1-ramp)*vdd*(%s)}"
LOW = "{(1-ramp)*vdd*(1-(%s))}"

# storage nodes of kit flip-flops: (node at Q's level, node at its complement)
KIT_NODES = {
    "dfxtp": [("a_891_413#", "a_1059_315#"), ("a_634_159#", "a_466_413#")],
    "dfxbp": [("a_891_413#", "a_1059_315#"), ("a_634_159#", "a_466_413#")],
    "dfrtp": [("a_1108_47#", "a_1283_21#"), ("a_761_289#", "a_543_47#")],
    "edfxtp": [("a_1150_159#", "a_1591_413#"), (None, "a_986_413#")],
    "dlxbp": [("a_560_47#", "a_716_21#")],
}


def kit_flop(path, kind, value):
    pairs = []
    for high, low in KIT_NODES[kind]:
        if high:
            pairs.append(f"v({path}.{high})={HIGH % value}")
        pairs.append(f"v({path}.{low})={LOW % value}")
    return ".ic " + " ".join(pairs)


def node_pair(high_node, low_node, value):
    return f".ic v({high_node})={HIGH % value} v({low_node})={LOW % value}"


def lines():
    top = "xdut"
    out = []

    # divider: latches 0 and 1 high, 2 and 3 low, so P0 is high at t = 0
    out.append("* divider latches")
    for k, value in enumerate(["1", "1", "0", "0"]):
        latch = f"{top}.xcore.xdiv4"
        out.append(node_pair(f"{latch}.s{k}", f"{latch}.s{k}b", value))

    out.append("* retimers follow the ring")
    for k in range(8):
        flop = f"{top}.xretime.xflop{k}"
        out.append(node_pair(f"{top}.xretime.held{k}", f"{flop}.slave_b", f"rb{k}"))
        out.append(node_pair(f"{flop}.master_b", f"{flop}.master", f"rb{k}"))

    out.append("* ring, bit 0 stored inverted")
    ring = f"{top}.xring"
    out.append(kit_flop(f"{ring}.xbit0", "dfrtp", "1-rb0"))
    for k in range(1, 8):
        out.append(kit_flop(f"{ring}.xbit{k}", "dfrtp", f"rb{k}"))

    out.append("* one-hot check passes, watchdog quiet")
    out.append(kit_flop(f"{ring}.xcheck", "dlxbp", "1"))
    for name, value in [("xcount0", "0"), ("xcount1", "0"), ("xseen0", "0"), ("xseen1", "1"),
                        ("xlast0", "0"), ("xlast1", "0"), ("xwas", "0")]:
        out.append(kit_flop(f"{ring}.{name}", "dfxtp", value))
    out.append(kit_flop(f"{ring}.xload", "dfxbp", "0"))

    out.append("* mode sampling, agreement and register")
    mode = f"{top}.xmode"
    divide_by_four = "(1-mode0)*(1-mode1)"
    for name, value in [("xdiv4s", divide_by_four), ("xups", "mode0"), ("xdns", "mode1"),
                        ("xlast0", "mode0"), ("xlast1", "mode1")]:
        out.append(kit_flop(f"{mode}.{name}", "dfxtp", value))
    out.append(kit_flop(f"{mode}.xmode0", "edfxtp", "mode0"))
    out.append(kit_flop(f"{mode}.xmode1", "edfxtp", "mode1"))
    return out


def main():
    banner = [
        "* " + "-" * 75,
        "* state.spice         start state, written by make_state.py",
        "* " + "-" * 75,
        "",
    ]
    path = Path(__file__).with_name("state.spice")
    path.write_text("\n".join(banner + lines()) + "\n")


if __name__ == "__main__":
    main()
