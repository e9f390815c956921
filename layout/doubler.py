"""Draws the doubler cell into build/layout/doubler.gds from the kit's PCells, sized as cells/doubler.sp.

Side B is the mirror image of side A about the cell's vertical axis.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
SCHEMATIC = ROOT / "cells" / "doubler.sp"

ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL5: (67, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL5: (67, 25)}

# via size, space and least enclosure by the metal below and above (layout rules, sections 5.19 to 5.21)
VIAS = {VIA1: (0.19, 0.22, 0.05), VIA2: (0.19, 0.22, 0.05), VIA3: (0.19, 0.22, 0.05),
        VIA4: (0.19, 0.22, 0.05), TOPVIA1: (0.42, 0.42, 0.42)}

# finger pitches of the PCells, read from their drawn strips
NMOS_STRIP, PMOS_STRIP = 0.83, 0.78


def schematic_devices(path=SCHEMATIC):
    """Instance name to (model, parameters) for every device of the doubler subcircuit."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        devices[words[0].lower()] = (model, params)
    return devices


def microns(value):
    """A SPICE length (16u, 70.7e-6) in um."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u|n|p)?", value.lower())
    if not match:
        raise ValueError(f"cannot read length '{value}'")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1e6}[match[2]]
    return float(match[1]) * scale


ROLES = {"cap": ("xcap_a1", "xcap_a2", "xcap_b1", "xcap_b2"), "refill": ("xrefill_a", "xrefill_b"),
         "transfer": ("xtransfer_a", "xtransfer_b"), "select_p": ("xselect_pa", "xselect_pb"),
         "select_n": ("xselect_na", "xselect_nb"), "isolation": ("xisolation",), "prebias": ("xprebias",)}
OPTIONAL = {"hold": ("xhold",)}


def pcell_specification(devices):
    """The kit PCell and its parameters for each device role, sizes taken from the schematic.

    Both devices of a pair, and all four capacitors, must be sized alike, since one drawing serves them.
    """
    known = {name for names in (*ROLES.values(), *OPTIONAL.values()) for name in names}
    unknown = sorted(set(devices) - known)
    if unknown:
        raise ValueError(f"{SCHEMATIC.name} holds {', '.join(unknown)}, which this drawing does not place")
    roles = dict(ROLES, **{role: names for role, names in OPTIONAL.items() if names[0] in devices})

    variants = {}
    for role, names in roles.items():
        missing = [name for name in names if name not in devices]
        if missing:
            raise ValueError(f"{SCHEMATIC.name} has no {', '.join(missing)}")
        model, params = devices[names[0]]
        for name in names[1:]:
            if devices[name] != (model, params):
                raise ValueError(f"{name} is not sized as {names[0]}")
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            pcell = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
            size = {"w": f"{microns(params['w']):g}u", "l": f"{microns(params['l']):g}u",
                    "ng": params.get("ng", "1")}
        elif model == "cap_cmim":
            pcell, size = "cmim", {"w": f"{microns(params['w']):g}u", "l": f"{microns(params['l']):g}u"}
        elif model == "isolbox":
            # the PCell's l is its x extent and w its y extent, as in the model's diode areas
            pcell = "isolbox"
            size = {"w": f"{microns(params['w']):g}u", "l": f"{microns(params['l']):g}u", "cont_ring": "O"}
        else:
            raise ValueError(f"{names[0]} is a {model}, which this drawing does not place")
        variants[role] = {"pcell": pcell, "params": size}
    return variants


def make_pcells(variants):
    BUILD.mkdir(parents=True, exist_ok=True)
    spec, gds = BUILD / "pcells.json", BUILD / "pcells.gds"
    spec.write_text(json.dumps(variants, indent=1))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={gds}",
                    "-r", str(ROOT / "layout" / "pcells.py")], check=True, env=environment)
    cells = {}
    for cell in gdstk.read_gds(str(gds)).cells:
        # pin shapes and texts of a PCell would become ports of the flattened cell
        cell.filter([(layer, 2) for layer in range(256)], remove=True)
        for label in cell.labels:
            # the kit's LVS knows an isolbox by its text on TEXT (63/0), so that one text stays
            if (label.layer, label.texttype) != (63, 0) or label.text != "isolbox":
                cell.remove(label)
        cells[cell.name] = cell
    return cells


class Drawing:
    """The top cell and its two halves: everything drawn with mirror=True also appears at -x."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1, mirror=True):
        for sign in ((1, -1) if mirror else (1,)):
            self.cell.add(gdstk.rectangle((sign * x0, y0), (sign * x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, device, x, y, mirror=True):
        self.cell.add(gdstk.Reference(device, (x, y)))
        if mirror:
            self.cell.add(gdstk.Reference(device, (-x, y), rotation=3.141592653589793, x_reflection=True))

    def vias(self, via, x0, y0, x1, y1, mirror=True):
        """As many cuts as fit in the box, each enclosed as the via's rule asks."""
        size, space, margin = VIAS[via]
        columns, rows = self.fit(x1 - x0, size, space, margin), self.fit(y1 - y0, size, space, margin)
        if columns > 3 and rows > 3 and via != TOPVIA1:
            # an array of more than three rows and columns needs the wider space (V1.b1 to V4.b1)
            space = 0.29
            columns, rows = self.fit(x1 - x0, size, space, margin), self.fit(y1 - y0, size, space, margin)
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = round(left + column * (size + space), 3)
                cy = round(bottom + row * (size + space), 3)
                self.box(via, cx, cy, cx + size, cy + size, mirror)

    @staticmethod
    def fit(length, size, space, margin):
        return max(1, int((length - 2 * margin + space) // (size + space) + 1e-9))

    def label(self, layer, text, x, y, port=False):
        # Magic takes a port from the pin purpose, the kit's KLayout LVS a net name from the text purpose
        if port:
            pin = PIN[layer]
            self.cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=pin[0], datatype=pin[1]))
            self.cell.add(gdstk.Label(text, (x, y), layer=pin[0], texttype=pin[1]))
        self.cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def snap(value):
    return round(value * 200) / 200


def strap_pads(drawing, strips, y0, y1, mirror=True):
    """Metal1 pads widened for Via1 over source or drain strips, and the vias in them."""
    for center in strips:
        x0, x1 = snap(center - 0.145), snap(center + 0.145)
        drawing.box(METAL1, x0, y0, x1, y1, mirror)
        drawing.vias(VIA1, x0, y0, x1, y1, mirror)


def gate_strap(drawing, first_finger, last_finger, top, m1_top, mirror=True):
    """Poly bar over the finger ends above the active, its contacts, and a Metal1 strap over it."""
    drawing.box(GATPOLY, first_finger, top + 0.18, last_finger, top + 0.51, mirror)
    pitch = 0.34
    count = int((last_finger - first_finger - 0.14 - 0.16) // pitch) + 1
    start = snap((first_finger + last_finger - (count - 1) * pitch - 0.16) / 2)
    for index in range(count):
        x = round(start + index * pitch, 3)
        drawing.box(CONT, x, top + 0.265, x + 0.16, top + 0.425, mirror)
    drawing.box(METAL1, first_finger - 0.05, top + 0.215, last_finger + 0.05, m1_top, mirror)


def draw(cells):
    drawing = Drawing("doubler")
    cap, refill, transfer = cells["cap"], cells["refill"], cells["transfer"]
    select_p, select_n, isolbox = cells["select_p"], cells["select_n"], cells["isolation"]

    # flying capacitors
    # side A's two plates are stacked left of the device column, side B's mirror them
    (cap_x0, cap_y0), (cap_x1, cap_y1) = cap.bounding_box()
    column = 16.0
    cap_x = -column - cap_x1
    lower_y = -cap_y0
    upper_y = lower_y + (cap_y1 - cap_y0) + 2.0
    for y in (lower_y, upper_y):
        drawing.place(cap, cap_x, y)
    plate_gap = (lower_y + cap_y1, upper_y + cap_y0)

    # bottom plates PA joined across the gap on Metal5
    drawing.box(METAL5, cap_x + cap_x0, plate_gap[0] - 0.5, -column, plate_gap[1] + 0.5)
    centre_y = (plate_gap[0] + plate_gap[1]) / 2

    # top plates A joined across the gap on TopMetal1, and taken into the device column
    stack_x = (-14.6, -12.2)
    drawing.box(TOPMETAL1, -40.0, plate_gap[0] - 1.9, stack_x[1] + 0.2, plate_gap[1] + 1.9)
    drawing.box(METAL5, stack_x[0], centre_y - 1.5, stack_x[1], centre_y + 1.5)
    drawing.vias(TOPVIA1, stack_x[0] + 0.1, centre_y - 1.5, stack_x[1] + 0.2 - 0.42, centre_y + 1.5)
    for via, metal in ((VIA4, METAL4), (VIA3, METAL3)):
        drawing.box(metal, stack_x[0], centre_y - 1.5, stack_x[1], centre_y + 1.5)
        drawing.vias(via, stack_x[0], centre_y - 1.5, stack_x[1], centre_y + 1.5)

    # spines
    spine_a = (-13.75, -12.75)
    spine_well = (-11.9, -11.1)

    # substrate row below the n-well, and the p-well hold capacitor under it on the axis
    base = 54.0
    draw_substrate_row(drawing, cells, base, spine_well)
    if "hold" in cells:
        hold_top = draw_hold(drawing, cells["hold"], base)

    # pmos block: transfer and well selector pairs in one n-well around a central well tie
    pmos_y = 58.0
    pmos_h = 10.0
    transfer_x = -0.60 - 3.42
    select_p_x = transfer_x - 0.60 - 4.98
    drawing.place(transfer, transfer_x, pmos_y)
    drawing.place(select_p, select_p_x, pmos_y)
    nwell_top = pmos_y + pmos_h + 2.2
    drawing.box(NWELL, -10.4, pmos_y - 0.7, 10.4, nwell_top, mirror=False)
    drawing.box(TGO, -10.22, pmos_y - 0.62, 10.22, nwell_top - 0.5, mirror=False)
    drawing.box(PSD, select_p_x - 0.18, pmos_y - 0.4, -0.42, pmos_y + pmos_h + 0.4)
    drawing.box(ACTIV, -0.18, pmos_y, 0.18, pmos_y + pmos_h, mirror=False)
    for row in range(int((pmos_h - 0.2) // 0.36)):
        y = pmos_y + 0.12 + row * 0.36
        drawing.box(CONT, -0.08, y, 0.08, y + 0.16, mirror=False)
    drawing.box(METAL1, -0.145, pmos_y + 0.07, 0.145, pmos_y + pmos_h - 0.07, mirror=False)

    transfer_strips = [transfer_x + 0.15 + PMOS_STRIP * k for k in range(5)]
    select_p_strips = [select_p_x + 0.15 + PMOS_STRIP * k for k in range(7)]
    rows = {"out": (pmos_y + 1.0, pmos_y + 2.0), "well": (pmos_y + 3.0, pmos_y + 4.0),
            "node": (pmos_y + 5.5, pmos_y + 7.5)}
    strap_pads(drawing, transfer_strips[0::2], *rows["out"])
    strap_pads(drawing, select_p_strips[0::2], *rows["well"])
    strap_pads(drawing, [0.0], *rows["well"], mirror=False)
    strap_pads(drawing, transfer_strips[1::2] + select_p_strips[1::2], *rows["node"])
    drawing.box(METAL2, transfer_strips[0] - 0.195, rows["out"][0], -transfer_strips[0] + 0.195, rows["out"][1], mirror=False)
    drawing.label(METAL2, "OUT", 0.0, sum(rows["out"]) / 2, port=True)
    drawing.box(METAL2, spine_well[0], rows["well"][0], -spine_well[0], rows["well"][1], mirror=False)
    drawing.box(METAL2, spine_a[0], rows["node"][0], transfer_strips[3] + 0.195, rows["node"][1])
    drawing.vias(VIA2, spine_well[0], rows["well"][0], spine_well[1], rows["well"][1])
    drawing.vias(VIA2, spine_a[0], rows["node"][0], spine_a[1], rows["node"][1])

    # pmos gates, side A's gate is node B and crosses the axis on the lower row
    pmos_top = pmos_y + pmos_h
    gate_strap(drawing, select_p_x + 0.34, transfer_x + 3.42 - 0.34, pmos_top, pmos_top + 1.6)
    crossing = {"low": (pmos_top + 0.30, pmos_top + 0.80), "high": (pmos_top + 1.05, pmos_top + 1.55)}
    gate_rows(drawing, select_p_x + 0.34, transfer_x + 3.42 - 0.34, crossing, spine_a)

    # isolbox around the refill and p-well selector pairs, with the p-well tie on the axis
    (box_x0, box_y0), (box_x1, _) = isolbox.bounding_box()
    inner_w = box_x1 + box_x0
    box_y = nwell_top + 3.0 - box_y0
    drawing.place(isolbox, -inner_w / 2, box_y, mirror=False)
    refill_x = -0.48 - 1.96
    select_n_x = refill_x - 0.60 - 1.96
    select_n_y = box_y + 0.9
    nmos_top = select_n_y + 10.0
    drawing.place(select_n, select_n_x, select_n_y)
    drawing.place(refill, refill_x, nmos_top - 8.0)
    drawing.box(TGO, select_n_x - 0.27, select_n_y - 0.52, -(select_n_x - 0.27), nmos_top + 0.65, mirror=False)
    drawing.box(ACTIV, -0.18, select_n_y, 0.18, nmos_top, mirror=False)
    drawing.box(PSD, -0.21, select_n_y - 0.03, 0.21, nmos_top + 0.03, mirror=False)
    for row in range(int((10.0 - 0.2) // 0.36)):
        y = select_n_y + 0.12 + row * 0.36
        drawing.box(CONT, -0.08, y, 0.08, y + 0.16, mirror=False)
    drawing.box(METAL1, -0.145, select_n_y + 0.07, 0.145, nmos_top - 0.07, mirror=False)

    refill_strips = [refill_x + 0.15 + NMOS_STRIP * k for k in range(3)]
    select_n_strips = [select_n_x + 0.15 + NMOS_STRIP * k for k in range(3)]
    nrows = {"pwell": (select_n_y + 0.3, select_n_y + 1.3), "in": (select_n_y + 2.5, select_n_y + 3.5),
             "node": (select_n_y + 4.6, select_n_y + 6.6), "ring": (select_n_y + 7.4, select_n_y + 8.4)}
    strap_pads(drawing, select_n_strips[0::2], *nrows["pwell"])
    strap_pads(drawing, [0.0], *nrows["pwell"], mirror=False)
    strap_pads(drawing, refill_strips[0::2], *nrows["in"])
    strap_pads(drawing, [select_n_strips[1], refill_strips[1]], *nrows["node"])
    drawing.box(METAL2, select_n_strips[0] - 0.195, nrows["pwell"][0], -select_n_strips[0] + 0.195, nrows["pwell"][1], mirror=False)
    drawing.label(METAL2, "pwell", 0.0, sum(nrows["pwell"]) / 2)
    drawing.box(METAL2, refill_strips[0] - 0.195, nrows["in"][0], -refill_strips[0] + 0.195, nrows["in"][1], mirror=False)
    drawing.label(METAL2, "IN", 0.0, sum(nrows["in"]) / 2, port=True)
    if "hold" in cells:
        # the hold capacitor's top plate reaches the p-well row on TopMetal1 along the axis
        stack = (-1.0, nrows["pwell"][0] - 0.25, 1.0, nrows["pwell"][1] + 0.25)
        drawing.box(TOPMETAL1, -1.0, hold_top, 1.0, stack[3] + 0.5, mirror=False)
        for metal in (METAL3, METAL4, METAL5):
            drawing.box(metal, *stack, mirror=False)
        drawing.vias(TOPVIA1, -1.0, stack[1] - 0.32, 1.0, stack[3] + 0.32, mirror=False)
        for via in (VIA3, VIA4):
            drawing.vias(via, *stack, mirror=False)
        drawing.vias(VIA2, -1.0, nrows["pwell"][0], 1.0, nrows["pwell"][1], mirror=False)
    drawing.box(METAL2, spine_a[0], nrows["node"][0], refill_strips[1] + 0.195, nrows["node"][1])
    drawing.vias(VIA2, spine_a[0], nrows["node"][0], spine_a[1], nrows["node"][1])

    # isolbox ring to the well spines
    ring_x = (-inner_w / 2 - 0.68, -inner_w / 2 - 0.40)
    drawing.box(METAL2, spine_well[0], nrows["ring"][0], ring_x[1], nrows["ring"][1])
    drawing.vias(VIA1, ring_x[0], nrows["ring"][0], ring_x[1], nrows["ring"][1])
    drawing.vias(VIA2, spine_well[0], nrows["ring"][0], spine_well[1], nrows["ring"][1])

    # nmos gates, crossing as the pmos gates do
    gate_strap(drawing, select_n_x + 0.34, refill_x + 1.96 - 0.34, nmos_top, nmos_top + 1.6)
    crossing = {"low": (nmos_top + 0.30, nmos_top + 0.80), "high": (nmos_top + 1.05, nmos_top + 1.55)}
    gate_rows(drawing, select_n_x + 0.34, refill_x + 1.96 - 0.34, crossing, spine_a)

    # spines on Metal3
    drawing.box(METAL3, spine_a[0], rows["node"][0], spine_a[1], nmos_top + 1.55)
    drawing.box(METAL3, spine_well[0], base + 0.05, spine_well[1], nrows["ring"][1], mirror=False)
    drawing.box(METAL3, -spine_well[1], rows["well"][0], -spine_well[0], nrows["ring"][1], mirror=False)

    # names of the flying nodes, wells and plates
    drawing.label(METAL3, "a", sum(spine_a) / 2, centre_y + 4.0)
    drawing.label(METAL3, "b", -sum(spine_a) / 2, centre_y + 4.0)
    drawing.label(METAL3, "well", sum(spine_well) / 2, centre_y - 4.0)
    drawing.label(METAL5, "PA", cap_x + 30.0, centre_y, port=True)
    drawing.label(METAL5, "PB", -(cap_x + 30.0), centre_y, port=True)
    return drawing.cell


def gate_below(drawing, finger_x, active_y):
    """Contact on a single finger extended below its active, with a Metal1 pad wide enough for Via1."""
    drawing.box(GATPOLY, finger_x - 0.225, active_y - 0.51, finger_x + 0.225, active_y - 0.18, mirror=False)
    drawing.box(CONT, finger_x - 0.08, active_y - 0.44, finger_x + 0.08, active_y - 0.28, mirror=False)
    drawing.box(METAL1, finger_x - 0.15, active_y - 0.52, finger_x + 0.15, active_y - 0.2, mirror=False)


def substrate_tie(drawing, x, y0, y1, mirror=True):
    drawing.box(ACTIV, x, y0, x + 0.36, y1, mirror)
    drawing.box(PSD, x - 0.03, y0 - 0.03, x + 0.39, y1 + 0.03, mirror)
    for row in range(int((y1 - y0 - 0.36) // 0.36) + 1):
        y = y0 + 0.1 + row * 0.36
        drawing.box(CONT, x + 0.1, y, x + 0.26, y + 0.16, mirror)


def draw_substrate_row(drawing, cells, base, spine_well):
    """Pre-bias follower left of the axis, with substrate ties either side of the axis."""
    # gate and drain on VDD, source on the well spine
    prebias_x = -3.63
    drawing.place(cells["prebias"], prebias_x, base, mirror=False)
    source_x, drain_x = prebias_x + 0.15, prebias_x + 0.98
    gate_below(drawing, prebias_x + 0.565, base)
    drawing.box(TGO, prebias_x - 0.27, base - 0.8, prebias_x + 1.4, base + 1.52, mirror=False)
    drawing.box(METAL1, prebias_x + 0.415, base - 0.49, drain_x + 0.08, base - 0.23, mirror=False)
    drawing.box(METAL1, drain_x - 0.08, base - 0.49, drain_x + 0.08, base + 1.75, mirror=False)
    strap_pads(drawing, [source_x], base + 0.05, base + 0.95, mirror=False)
    strap_pads(drawing, [drain_x], base + 1.3, base + 1.75, mirror=False)
    drawing.box(METAL2, spine_well[0], base + 0.05, source_x + 0.195, base + 0.95, mirror=False)
    drawing.vias(VIA2, spine_well[0], base + 0.05, spine_well[1], base + 0.95, mirror=False)
    drawing.box(METAL2, drain_x - 0.195, base + 1.35, drain_x + 1.2, base + 1.75, mirror=False)
    drawing.label(METAL2, "VDD", drain_x + 0.8, base + 1.55, port=True)

    # substrate ties, joined below the row
    substrate_tie(drawing, 1.3, base - 0.5, base + 1.5)
    drawing.box(METAL1, 1.335, base - 1.5, 1.625, base + 1.45)
    drawing.box(METAL1, -1.625, base - 1.5, 1.625, base - 0.9, mirror=False)
    drawing.label(METAL1, "VSS", -1.48, base + 0.5, port=True)


def draw_hold(drawing, hold, base):
    """The p-well hold capacitor centred under the substrate row, its bottom plate on VSS.

    Returns the height at which its top plate leaves for the p-well.
    """
    (x0, y0), (x1, y1) = hold.bounding_box()
    mim = x1 + x0
    origin = (-mim / 2, base - 4.1 - y1)
    drawing.place(hold, *origin, mirror=False)

    # bottom plate up to the substrate ties' Metal1 bar
    tab = (-0.6, base - 1.45, 0.6, base - 0.95)
    drawing.box(METAL5, -0.6, origin[1] + y1 - 0.1, 0.6, tab[3], mirror=False)
    for metal in (METAL2, METAL3, METAL4):
        drawing.box(metal, *tab, mirror=False)
    for via in (VIA1, VIA2, VIA3, VIA4):
        drawing.vias(via, *tab, mirror=False)
    return origin[1] + mim - 2.0


def gate_rows(drawing, first_finger, last_finger, crossing, spine_a):
    """Side A's gates (node B) leave on the lower row to B's spine, side B's (node A) on the upper row."""
    low, high = crossing["low"], crossing["high"]
    drawing.vias(VIA1, first_finger, low[0], last_finger, low[1], mirror=False)
    drawing.vias(VIA1, -last_finger, high[0], -first_finger, high[1], mirror=False)
    drawing.box(METAL2, first_finger - 0.05, low[0], -spine_a[0], low[1], mirror=False)
    drawing.box(METAL2, spine_a[0], high[0], -first_finger + 0.05, high[1], mirror=False)
    drawing.vias(VIA2, -spine_a[1], low[0], -spine_a[0], low[1], mirror=False)
    drawing.vias(VIA2, spine_a[0], high[0], spine_a[1], high[1], mirror=False)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else BUILD / "doubler.gds"
    devices = schematic_devices()
    variants = pcell_specification(devices)
    cells = make_pcells(variants)
    top = draw(cells)

    # one flat cell, since Magic gives a device in a subcell the substrate as its body even inside the isolbox
    top.flatten()
    library = gdstk.Library("doubler", unit=1e-6, precision=1e-9)
    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
