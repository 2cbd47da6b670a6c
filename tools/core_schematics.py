#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_schematics.py  writes the core's leaf schematics from device lists
# ---------------------------------------------------------------------------
"""Usage: core_schematics.py tools/core_cells.py xschem"""
import sys

RULE = "-" * 60


def device(kind, name, w, d, g, s, b, x, y, l=0.15):
    sym = "nfet_01v8" if kind == "n" else "pfet_01v8"
    area = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 4)
    text = (f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 "
            f"ad={area} as={area} pd={perim} ps={perim} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={sym} spiceprefix=X}}")
    if kind == "n":
        pins = {"D": (x + 20, y - 30), "S": (x + 20, y + 30)}
    else:
        pins = {"S": (x + 20, y - 30), "D": (x + 20, y + 30)}
    pins["G"] = (x - 20, y)
    pins["B"] = (x + 20, y)
    nets = {"D": d, "G": g, "S": s, "B": b}
    return text, [(pins[t], nets[t]) for t in ("D", "G", "S", "B")]


def schematic(name, title, devices, ports, notes):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{RULE}\n{name + '.sch':<20}{title}\nwritten by tools/core_schematics.py\n{RULE}}} -400 -500 0 0 0.3 0.3 {{}}")
    label = 0
    for index, dev in enumerate(devices):
        column, row = index % 6, index // 6
        x, y = column * 200, row * 200
        text, pins = device(*dev[:7], x=x, y=y, l=dev[7] if len(dev) > 7 else 0.15)
        lines.append(text)
        for (px, py), net in pins:
            label += 1
            lines.append(f"C {{lab_pin.sym}} {px} {py} 0 0 {{name=l{label} lab={net}}}")
    for index, note in enumerate(notes):
        lines.append(f"T {{{note}}} -400 {-380 + 30 * index} 0 0 0.2 0.2 {{}}")
    for index, (kind, net) in enumerate(ports):
        sym = {"i": "ipin", "o": "opin", "io": "iopin"}[kind]
        lines.append(f"C {{{sym}.sym}} 1400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import importlib.util
    spec = importlib.util.spec_from_file_location("cells", sys.argv[1])
    cells = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cells)
    for cell in cells.CELLS:
        path = f"{sys.argv[2]}/{cell['name']}.sch"
        with open(path, "w") as handle:
            handle.write(schematic(cell["name"], cell["title"], cell["devices"],
                                   cell["ports"], cell.get("notes", [])))
        print("wrote", path)
