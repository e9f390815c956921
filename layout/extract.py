"""Extracts build/layout/doubler.gds into the netlist that signoff simulates, with its isolbox.

Magic extracts the devices and the wiring capacitance of the flat cell. Magic has no isolbox device,
so each isolbox drawn is added as the kit's isolbox subcircuit: its p-well and ring nets are the nodes
that Magic finds inside the nBuLay and on the n-well ring, its bulk is the substrate, and its w and l
are the ring's outer extent, as the PCell draws them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
SCHEMATIC = ROOT / "cells" / "doubler.sp"
NWELL, NBULAY = (31, 0), (32, 0)
SUBSTRATE = "VSS"
WELL = "well"

# The n-well of the PMOS meets the substrate in a junction that neither the MOS model nor Magic's
# extraction holds. It is added as its zero-bias capacitance, at the area and sidewall values of the
# kit's n-well to substrate diode (doutcaparea_mod in the kit's diodes.lib), F per um2 and per um.
JUNCTION_AREA = 70.13e-18
JUNCTION_SIDEWALL = 471.3e-18


def isolboxes(gds):
    """(x0, y0, x1, y1) of the n-well ring around each nBuLay of the top cell, in um."""
    top = gdstk.read_gds(str(gds)).top_level()[0]
    wells = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == NWELL]
    boxes = []
    for buried in (polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == NBULAY):
        (bx0, by0), (bx1, by1) = buried.bounding_box()
        touching = [box for box in wells
                    if box[0][0] <= bx1 and box[1][0] >= bx0 and box[0][1] <= by1 and box[1][1] >= by0]
        if not touching:
            raise ValueError(f"nBuLay at ({bx0:.2f}, {by0:.2f}) has no n-well ring")
        boxes.append((min(box[0][0] for box in touching), min(box[0][1] for box in touching),
                      max(box[1][0] for box in touching), max(box[1][1] for box in touching)))
    return boxes


def well_junction(gds):
    """Zero-bias capacitance of the n-well outside every isolbox, from its drawn area and perimeter."""
    top = gdstk.read_gds(str(gds)).top_level()[0]
    buried = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == NBULAY]
    wells = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == NWELL
             and not any(gdstk.boolean(polygon, box, "and") for box in buried)]
    merged = gdstk.boolean(wells, [], "or")
    if not merged:
        raise ValueError("the layout has no n-well outside its isolbox")
    area = sum(polygon.area() for polygon in merged)
    perimeter = sum(polygon.perimeter() for polygon in merged)
    return area * JUNCTION_AREA + perimeter * JUNCTION_SIDEWALL


def schematic_capacitors(path=SCHEMATIC):
    """Instance name and terminals of each cap_cmim of the schematic, in its order."""
    capacitors = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "cap_cmim" in words:
            capacitors.append((words[0], words[1], words[2]))
    return capacitors


def name_capacitors(body):
    """Gives each extracted cap_cmim the schematic's instance name on the same two nets, so that the
    benches' initial conditions on a capacitor's inner node reach the drawn device."""
    free = schematic_capacitors()
    named = []
    for line in body:
        words = line.split()
        if words[0].startswith("X") and "cap_cmim" in words:
            match = next((c for c in free if (c[1], c[2]) == (words[1], words[2])), None)
            if match is None:
                raise ValueError(f"the extracted capacitor {words[0]} on {words[1]}, {words[2]} has no schematic twin")
            free.remove(match)
            line = " ".join([match[0]] + words[1:])
        named.append(line)
    if free:
        raise ValueError(f"no drawn capacitor for {', '.join(c[0] for c in free)}")
    return named


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def merge_fingers(body):
    """Joins the fingers that Magic extracts as devices of their own into one device each, as the
    schematic draws them, with each net's diffusion areas and perimeters summed. Every finger is an
    instance of the compact model, so the split fingers tripled the doubler's device evaluations."""
    groups = {}
    others = []
    for line in body:
        words = line.split()
        if not words[0].startswith("X") or len(words) < 6 or "=" in words[5] or not words[5].startswith("sg13_"):
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        group = groups.setdefault(key, {"nets": (drain, source), "fingers": 0, "area": {}, "perimeter": {}})
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(values[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(values[perimeter])
    merged = []
    ordered = sorted(groups.items(), key=lambda item: (item[0][:3], sorted(item[0][3]), item[0][4:]))
    for index, ((model, gate, bulk, _, width, length), group) in enumerate(ordered):
        drain, source = group["nets"]
        area, perimeter = group["area"], group["perimeter"]
        fingers = group["fingers"]
        merged.append(f"xm{index} {drain} {gate} {source} {bulk} {model} w={number(width) * fingers:.4g} "
                      f"l={length} ng={fingers} ad={area[drain]:.4g} as={area[source]:.4g} "
                      f"pd={perimeter[drain]:.4g} ps={perimeter[source]:.4g}")
    return merged + in_order(others)


def in_order(lines):
    """Puts the wiring capacitors and the other lines in an order and orientation of their own.
    Magic writes them in a different order from run to run, and the order moves every time step of a
    whole-pump run, so a run that completes once may stop on the next extraction."""
    capacitors = sorted((sorted(words[1:3]), words[3]) for words in (line.split() for line in lines)
                        if words[0].startswith("C"))
    rest = sorted(line for line in lines if not line.startswith("C"))
    return rest + [f"C{index} {nets[0]} {nets[1]} {value}" for index, (nets, value) in enumerate(capacitors)]


def magic_script(gds, cell, spice, boxes):
    lines = ["gds readonly true", f"gds read {gds}", f"load {cell}", "extract style ngspice()",
             "extract all", "ext2spice hierarchy off", "ext2spice cthresh 0", "ext2spice format ngspice",
             f"ext2spice -o {spice} {cell}"]
    for index, (x0, y0, x1, y1) in enumerate(boxes):
        middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
        # a point on the ring's n-well, and one in the isolated p-well at the box's centre
        lines += [f"box {x0 + 0.25:.3f}um {middle_y:.3f}um {x0 + 0.35:.3f}um {middle_y + 0.1:.3f}um",
                  "select area nwell", f'puts "isolbox {index} ring [getnode]"', "select clear",
                  f"box {middle_x - 0.05:.3f}um {middle_y:.3f}um {middle_x + 0.05:.3f}um {middle_y + 0.1:.3f}um",
                  "select area pwell", f'puts "isolbox {index} pwell [getnode]"', "select clear"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def schematic_ports(path=SCHEMATIC, cell="doubler"):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path} has no subcircuit {cell}")


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else BUILD / "doubler.gds"
    out = Path(argv[2]) if len(argv) > 2 else BUILD / "doubler.extracted.spice"
    cell = "doubler"
    work = BUILD / "magic"
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.ext"):
        old.unlink()

    boxes = isolboxes(gds)
    raw = work / f"{cell}.spice"
    raw.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(magic_script(gds.resolve(), cell, raw.name, boxes))
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=work, capture_output=True, text=True, check=False)
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        sys.exit(f"extract.py: Magic failed, see {work / 'magic.log'}")

    nodes = dict(((int(m[1]), m[2]), m[3]) for m in re.finditer(r"^isolbox (\d+) (ring|pwell) (\S+)", result.stdout, re.M))
    body = [line for line in raw.read_text().splitlines() if line.strip() and not line.startswith("*")
            and not line.lower().startswith((".end", ".subckt"))]
    nets = set()
    for line in body:
        words = line.split()
        terminals = words[1:3] if words[0].startswith("C") else [w for w in words[1:] if "=" not in w][:-1]
        nets.update(terminals)
    ports = schematic_ports()
    missing = [port for port in ports if port not in nets]
    if missing:
        sys.exit(f"extract.py: the layout has no net {', '.join(missing)} (port labels)")

    lines = [f"* {cell}, generated by layout/extract.py from {gds.name}: Magic's extraction, isolbox added",
             f".subckt {cell} {' '.join(ports)}"]
    lines += merge_fingers(name_capacitors(body))
    lines.append(f"cwell_junction {WELL} {SUBSTRATE} {well_junction(gds) * 1e15:.3f}f")
    for index, (x0, y0, x1, y1) in enumerate(boxes):
        ring, pwell = nodes.get((index, "ring")), nodes.get((index, "pwell"))
        if not ring or not pwell or SUBSTRATE in (ring, pwell) or ring == pwell:
            sys.exit(f"extract.py: isolbox {index} has ring {ring} and p-well {pwell}, not two nets of their own")
        lines.append(f"xisolation{'' if index == 0 else index} {pwell} {ring} {SUBSTRATE} isolbox "
                     f"w={y1 - y0:.3f}e-6 l={x1 - x0:.3f}e-6")
    lines += [f".ends {cell}", ""]
    out.write_text("\n".join(lines))

    capacitance = sum(float(m[1]) * {"f": 1e-15, "a": 1e-18, "p": 1e-12}[m[2]]
                      for m in re.finditer(r"^C\S* \S+ \S+ ([0-9.e+-]+)([fap])", "\n".join(body), re.M))
    fingers = sum(1 for line in body if line.startswith("X") and " sg13_" in line)
    devices = sum(1 for line in lines if line.startswith("xm"))
    print(f"{out}: {fingers} fingers in {devices} devices, {len(boxes)} isolbox, "
          f"{capacitance * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    main(sys.argv)
