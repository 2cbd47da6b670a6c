# ---------------------------------------------------------------------------
# core_caps_post.py   phase-net capacitance spread of the extracted core
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from core_caps import net_caps, spread_pct  # noqa: E402

PHASES = [f"p{k}" for k in range(8)]

netlist = os.environ.get("SIGNOFF_NETLIST")
if not netlist or not os.path.isfile(netlist):
    print(f"no extracted netlist: {netlist}")
    sys.exit(1)

caps = net_caps(netlist)
missing = [net for net in PHASES if caps.get(net, 0.0) <= 0.0]
if missing:
    print("phase nets missing from the extracted netlist: " + " ".join(missing))
    sys.exit(1)

for net in PHASES:
    print(f"{net}_cap_ff = {caps[net] * 1e15:.4f}")
print(f"phase_cap_spread_pct = {spread_pct([caps[net] for net in PHASES]):.4f}")
