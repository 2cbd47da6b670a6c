#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_state.py       writes state.spice, the benches' start state
# ---------------------------------------------------------------------------
"""Writes benches/state.spice: .ic lines that set every state element of the
macro from deck parameters rb0..rb7 (ring bits), mode0, mode1 (mode register),
stuck (1: each divider latch starts with both outputs equal, Dk 0.1 mV above
DkB) and ramp (1: supply ramp, every node starts at 0 V)."""

from pathlib import Path

HIGH = "{(1-ramp)*vdd*(%s)}"
LOW = "{(1-ramp)*vdd*(1-(%s))}"

# The stuck start sets each Dk 0.1 mV above its DkB, because a transient has
# no noise to break an exactly equal pair.
SPLIT_HIGH = "{(1-ramp)*(vdd*(%s)+stuck*0.05e-3)}"
SPLIT_LOW = "{(1-ramp)*(vdd*(%s)-stuck*0.05e-3)}"


def node_pair(high_node, low_node, value):
    return f".ic v({high_node})={HIGH % value} v({low_node})={LOW % value}"


def flop(path, q, qb, value):
    """Master and slave of a flop (or retimer) holding value at Q."""
    return [node_pair(f"{path}.master", f"{path}.master_b", value), node_pair(q, qb, value)]


def lines():
    top = "xdut"
    out = []

    # divider: latches 0 and 1 high, 2 and 3 low, so P0 is high at t = 0.
    # The stuck start holds both outputs of each latch equal, high and low in
    # turn round the ring, which the complementary latch can hold.
    out.append("* divider latches")
    for k, value in enumerate(["1", "1", "0", "0"]):
        equal = "1" if k % 2 == 0 else "0"
        true = f"(1-stuck)*{value}+stuck*{equal}"
        inverse = f"(1-stuck)*(1-{value})+stuck*{equal}"
        out.append(f".ic v({top}.xcore.d{k})={SPLIT_HIGH % true} v({top}.xcore.d{k}b)={SPLIT_LOW % inverse}")

    out.append("* retimers follow the ring")
    for k in range(8):
        out += flop(f"{top}.xretime.xflop{k}", f"{top}.s{k}", f"{top}.s{k}b", f"rb{k}")

    out.append("* ring, bit 0 stored inverted")
    ring = f"{top}.xring"
    out += flop(f"{ring}.xbit0", f"{ring}.r0_b", f"{ring}.bit0_b", "1-rb0")
    out.append(f".ic v({top}.r0)={HIGH % 'rb0'}")
    for k in range(1, 8):
        out += flop(f"{ring}.xbit{k}", f"{top}.r{k}", f"{ring}.bit{k}_b", f"rb{k}")

    out.append("* one-hot check passes, watchdog quiet")
    out.append(node_pair(f"{ring}.xcheck.held", f"{ring}.bad", "1"))
    out += flop(f"{ring}.xlowseen", f"{ring}.low_seen", f"{ring}.low_seen_b", "0")
    out += flop(f"{ring}.xhighseen", f"{ring}.high_seen", f"{ring}.high_seen_b", "0")
    out += flop(f"{ring}.xwatch", f"{ring}.calm", f"{ring}.calm_b", "1")
    out.append(f".ic v({ring}.load)={HIGH % '0'}")

    out.append("* mode sampling, agreement and register")
    mode = f"{top}.xmode"
    divide_by_four = "(1-mode0)*(1-mode1)"
    for name, q, value in [("xdiv4s", "div4_s", divide_by_four), ("xups", "up_s", "mode0"),
                           ("xdns", "dn_s", "mode1"), ("xlast0", "last0", "mode0"), ("xlast1", "last1", "mode1")]:
        out += flop(f"{mode}.{name}", f"{mode}.{q}", f"{mode}.{q}_b", value)
    out += flop(f"{mode}.xmode0", f"{top}.mode0", f"{mode}.mode0_b", "mode0")
    out += flop(f"{mode}.xmode1", f"{top}.mode1", f"{mode}.mode1_b", "mode1")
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
