#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_schematics.py writes the retimer and select driver schematics
# ---------------------------------------------------------------------------
import sys

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
"""


def fmt(w):
    return f"{w:.4g}"


def device(name, kind, w, l, drain, gate, source, body, x, y, lines, labels):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    sym = "nfet_01v8" if kind == "n" else "pfet_01v8"
    lines.append(
        f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} W={fmt(w)} L={fmt(l)} nf=1 mult=1 "
        f"ad={fmt(ad)} as={fmt(ad)} pd={fmt(pd)} ps={fmt(pd)} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
        f"model={sym} spiceprefix=X}}")
    if kind == "n":
        pins = [(20, -30, drain), (-20, 0, gate), (20, 30, source), (20, 0, body)]
    else:
        pins = [(20, -30, source), (-20, 0, gate), (20, 30, drain), (20, 0, body)]
    for dx, dy, net in pins:
        labels[0] += 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{labels[0]} lab={net}}}")


def write(path, title, notes, devices, ports):
    lines = [HEADER.rstrip("\n")]
    rule = "-" * 60
    lines.append(f"T {{{rule}\n{title}\nwritten by tools/logic_schematics.py\n{rule}}} -400 -500 0 0 0.3 0.3 {{}}")
    for i, note in enumerate(notes):
        lines.append(f"T {{{note}}} -400 {-380 + 30 * i} 0 0 0.2 0.2 {{}}")
    labels = [0]
    for i, d in enumerate(devices):
        x = (i % 6) * 200
        y = (i // 6) * 200
        device(*d, x, y, lines, labels)
    for i, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} 1400 {i * 40} 0 0 {{name=p{i + 1} lab={net}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def clocked_inverter(tag, data, out, pgate, ngate, wn, wp, l=0.15):
    # data device at the rail, clock device at the output
    return [
        (f"MP{tag}D", "p", wp, l, f"{tag.lower()}_p", data, "VDD", "VDD"),
        (f"MP{tag}C", "p", wp, l, out, pgate, f"{tag.lower()}_p", "VDD"),
        (f"MN{tag}C", "n", wn, l, out, ngate, f"{tag.lower()}_n", "VSS"),
        (f"MN{tag}D", "n", wn, l, f"{tag.lower()}_n", data, "VSS", "VSS"),
    ]


def inverter(tag, a, y, wn, wp, l=0.15):
    return [
        (f"MP{tag}", "p", wp, l, y, a, "VDD", "VDD"),
        (f"MN{tag}", "n", wn, l, y, a, "VSS", "VSS"),
    ]


def retimer(p):
    devices = []
    devices += inverter("CKB", "CLK", "clock_b", p["ckn"], p["ckp"])
    devices += inverter("CKD", "clock_b", "clock_d", p["cdn"], p["cdp"])
    devices += clocked_inverter("M", "D", "master", "clock_d", "clock_b", p["mn"], p["mp"])
    devices += inverter("MB", "master", "master_b", 0.42, 0.42)
    devices += clocked_inverter("MK", "master_b", "master", "clock_b", "clock_d", 0.42, 0.42, 0.3)
    devices += clocked_inverter("S", "master", "Q", "clock_b", "clock_d", p["sn"], p["sp"])
    devices += inverter("SB", "Q", "slave_b", 0.42, 0.42)
    devices += clocked_inverter("SK", "slave_b", "Q", "clock_d", "clock_b", 0.42, 0.42, 0.3)
    notes = [
        "master open while CLK is low, slave open while CLK is high",
        "clocked devices sit at the output so the data stack is settled before the edge",
        "keepers at L = 0.3 um, weak against the clocked stages",
        "clock buffered twice so that both slave stacks open together",
    ]
    ports = [("ipin", "D"), ("ipin", "CLK"), ("opin", "Q"), ("iopin", "VDD"), ("iopin", "VSS")]
    write("xschem/retimer.sch", "retimer.sch         static C2MOS flip-flop for select timing",
          notes, devices, ports)


def select_driver(p):
    devices = []
    devices += inverter("A", "A", "inverted", p["an"], p["ap"])
    devices += inverter("S", "inverted", "S", p["sn"], p["sp"])
    devices += [
        ("MNT", "n", p["tn"], 0.15, "delayed", "VDD", "A", "VSS"),
        ("MPT", "p", p["tp"], 0.15, "delayed", "VSS", "A", "VDD"),
    ]
    devices += inverter("SB", "delayed", "SB", p["bn"], p["bp"])
    notes = [
        "the always-on gate in the SB path matches the first inverter of the S path,",
        "so S and SB cross VDD/2 together",
        "output stages sized for one pass-gate pair and 5 fF of wire",
    ]
    ports = [("ipin", "A"), ("opin", "S"), ("opin", "SB"), ("iopin", "VDD"), ("iopin", "VSS")]
    write("xschem/select_driver.sch", "select_driver.sch   matched true and complement select",
          notes, devices, ports)


RETIMER = dict(ckn=0.5, ckp=1.0, cdn=0.5, cdp=1.0, mn=0.6, mp=1.2, sn=1.0, sp=2.0)
DRIVER = dict(an=0.5, ap=1.0, sn=1.0, sp=2.0, tn=0.5, tp=1.0, bn=1.0, bp=2.0)

if __name__ == "__main__":
    retimer(RETIMER)
    select_driver(DRIVER)
