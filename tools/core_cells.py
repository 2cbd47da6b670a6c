# ---------------------------------------------------------------------------
# core_cells.py       device lists of the core's leaf cells
# ---------------------------------------------------------------------------
V = ("VDD", "VSS")


def inverter(prefix, a, y, wn, wp, ln=0.15, lp=0.15):
    return [("p", f"MP{prefix}", wp, y, a, "VDD", "VDD", lp),
            ("n", f"MN{prefix}", wn, y, a, "VSS", "VSS", ln)]


SIZE = dict(
    rx_n=10, rx_p=12, rx_nl=0.3, keep_n=0.5, keep_p=1, drv_n=3, drv_p=6,
    tail=8, inp=4, cross_n=1, cross_p=3, ph_n=6, ph_p=20, ph_nl=0.15,
    tap_n=1, tap_p=2, pass_n=2, pass_p=8, pass_nl=0.3,
    out1_n=4, out1_p=8, out1_nl=0.15, out2_n=6, out2_p=12, out2_nl=0.15,
    fb1_n=0.5, fb1_p=1, fb2_n=1.5, fb2_p=3,
)
try:
    from sizes import SIZE as OVERRIDE
    SIZE.update(OVERRIDE)
except ImportError:
    pass
s = SIZE

NOTES = {'receiver': ['Input nMOS 10/0.3 sets the clock crossing. The long channel halves the', 'threshold mismatch of a 4 um device and draws less crowbar current.', 'Keeper 0.5/1 only holds A and B complementary between crossings.'], 'clock_driver': ['3/6 drives two latch tails (16 um of gate) and the trunk with 50 ps edges.'], 'latch': ['Tail 8 and inputs 4 overpower the 3 um cross-coupled pMOS with margin.', 'Every rising phase edge is a tail pull-down and then a phase-inverter pull-up.', 'Phase pMOS 20 drives the selected pass gate into X. Its width and the 6 um nMOS', 'are set by the flicker noise at threshold, which dominates the output floor.'], 'tap': ['Equal on all eight phases, loaded by one retimer clock.'], 'pass_gate': ['pMOS 8 carries the rising edge of X. nMOS 2/0.3 pulls X below the pMOS', 'threshold, and its longer channel keeps its mismatch small.'], 'output_driver': ['4/8 then 6/12 into 50 fF. Sized for the noise floor, edges near 40 ps.'], 'feedback_driver': ['0.5/1 keeps the X load small, 1.5/3 drives about 40 fF of flip-flop clocks.']}

CELLS = [
    dict(name="receiver", title="clock input inverters with weak keeper",
         devices=inverter("INP", "INP", "A", s["rx_n"], s["rx_p"], s["rx_nl"])
         + inverter("INN", "INN", "B", s["rx_n"], s["rx_p"], s["rx_nl"])
         + inverter("KA", "A", "B", s["keep_n"], s["keep_p"])
         + inverter("KB", "B", "A", s["keep_n"], s["keep_p"]),
         ports=[("i", "INP"), ("i", "INN"), ("o", "A"), ("o", "B"), ("io", "VDD"), ("io", "VSS")]),
    dict(name="clock_driver", title="inverter driving one divider clock",
         devices=inverter("", "A", "Y", s["drv_n"], s["drv_p"]),
         ports=[("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")]),
    dict(name="latch", title="differential divider latch with phase outputs",
         devices=[("n", "MTAIL", s["tail"], "TAIL", "CK", "VSS", "VSS"),
                  ("n", "MIN", s["inp"], "QB", "D", "TAIL", "VSS"),
                  ("n", "MINB", s["inp"], "Q", "DB", "TAIL", "VSS")]
         + inverter("Q", "QB", "Q", s["cross_n"], s["cross_p"])
         + inverter("QB", "Q", "QB", s["cross_n"], s["cross_p"])
         + inverter("PH", "QB", "PH", s["ph_n"], s["ph_p"], s["ph_nl"])
         + inverter("PHB", "Q", "PHB", s["ph_n"], s["ph_p"], s["ph_nl"]),
         ports=[("i", "D"), ("i", "DB"), ("i", "CK"), ("o", "Q"), ("o", "QB"),
                ("o", "PH"), ("o", "PHB"), ("io", "VDD"), ("io", "VSS")]),
    dict(name="tap", title="phase tap inverter for a retimer clock",
         devices=inverter("", "A", "Y", s["tap_n"], s["tap_p"]),
         ports=[("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")]),
    dict(name="pass_gate", title="complementary pass gate onto the mux node",
         devices=[("n", "MN", s["pass_n"], "Y", "S", "A", "VSS", s["pass_nl"]),
                  ("p", "MP", s["pass_p"], "A", "SB", "Y", "VDD")],
         ports=[("i", "A"), ("i", "S"), ("i", "SB"), ("io", "Y"), ("io", "VDD"), ("io", "VSS")]),
    dict(name="output_driver", title="tapered inverter pair driving the output",
         devices=inverter("1", "A", "MID", s["out1_n"], s["out1_p"], s["out1_nl"])
         + inverter("2", "MID", "Y", s["out2_n"], s["out2_p"], s["out2_nl"]),
         ports=[("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")]),
    dict(name="feedback_driver", title="small inverter pair for the feedback clock",
         devices=inverter("1", "A", "MID", s["fb1_n"], s["fb1_p"])
         + inverter("2", "MID", "Y", s["fb2_n"], s["fb2_p"]),
         ports=[("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")]),
]

for cell in CELLS:
    cell["notes"] = NOTES[cell["name"]]
