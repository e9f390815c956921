"""Compares build/layout/doubler.gds with cells/doubler.sp in the kit's KLayout LVS, which knows the isolbox.

The kit's deck reads CDL, so the schematic's subcircuit calls of kit devices are written as M, C and D
elements first, and its estimated wire loads are left out. The result is printed as the circuits,
nets, devices and pins that do not match, and the script exits non-zero unless the netlists match.

The kit's deck ties the isolbox's I terminal to its nBuLay alone, which it joins to no other layer, so
the I terminal of every isolbox comes out as a net of its own. With --tie-ring the comparison runs
again on a copy of the deck in which the n+ ring inside the isolbox's Recog.diode is joined to the I
terminal, as the n-well ring is in silicon. That copy is the only change made to the kit's deck.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout" / "lvs"
KIT_LVS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
PREFIX = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M",
          "cap_cmim": "C", "isolbox": "D"}

RING_TIE = {
    "diode_derivations.lvs": "\nisolbox_tie = nact_nwell.and(recog_diode).interacting(isolbox_recog)\n",
    "diode_connections.lvs": "\nconnect(isolbox_i, isolbox_tie)\nconnect(isolbox_tie, cont_drw)\n",
}


def cdl(schematic, out):
    """The schematic as the kit's deck reads it: kit devices as elements, no ideal capacitors."""
    lines = []
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            continue
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model not in PREFIX:
                raise ValueError(f"{words[0]} uses {model}, which this script cannot write as CDL")
            line = PREFIX[model] + words[0][1:] + " " + " ".join(words[1:])
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")


def ring_tied_deck(folder):
    """A copy of the kit's LVS folder with the isolbox ring joined to the I terminal."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(KIT_LVS, folder, ignore=shutil.ignore_patterns("images", "testing"))
    for name, text in RING_TIE.items():
        deck = folder / "rule_decks" / name
        deck.write_text(deck.read_text() + text)
    return folder


def compare(deck, gds, netlist, run):
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    result = subprocess.run([sys.executable, str(deck / "run_lvs.py"), f"--layout={gds}", f"--netlist={netlist}",
                             f"--run_dir={run}", "--topcell=doubler"],
                            capture_output=True, text=True, check=False)
    (run / "run_lvs.out").write_text(result.stdout + result.stderr)
    database = run / "doubler.lvsdb"
    if not database.is_file():
        raise SystemExit(f"lvs.py: the kit's LVS wrote no {database.name}, see {run / 'run_lvs.out'}")
    return differences(database)


def differences(database):
    """Every pair of the cross reference that is not a match, as text; empty for a match."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    xref = lvs.xref()
    match = db.NetlistCrossReference.Match
    found = []

    def name(item, attribute):
        if item is None:
            return "(none)"
        value = getattr(item, attribute)
        return value() if callable(value) else value

    for circuits in xref.each_circuit_pair():
        if circuits.status() != match:
            found.append(f"circuit {name(circuits.first(), 'name')} / {name(circuits.second(), 'name')}: {circuits.status()}")
        for net in xref.each_net_pair(circuits):
            if net.status() != match:
                found.append(f"  net {name(net.first(), 'expanded_name')} / {name(net.second(), 'expanded_name')}")
        for device in xref.each_device_pair(circuits):
            if device.status() != match:
                found.append(f"  device {name(device.first(), 'expanded_name')} / {name(device.second(), 'expanded_name')}")
        for pin in xref.each_pin_pair(circuits):
            if pin.status() != match:
                found.append(f"  pin {name(pin.first(), 'expanded_name')} / {name(pin.second(), 'expanded_name')}")
    if not found and not lvs.netlist().circuit_by_name("doubler"):
        found.append("no circuit doubler was extracted")
    return found


def main(argv):
    tie_ring = "--tie-ring" in argv
    gds = ROOT / "build" / "layout" / "doubler.gds"
    BUILD.mkdir(parents=True, exist_ok=True)
    netlist = BUILD / "doubler.cdl"
    cdl(ROOT / "cells" / "doubler.sp", netlist)

    runs = [("kit deck as shipped", KIT_LVS, BUILD / "kit")]
    if tie_ring:
        runs.append(("kit deck with the isolbox ring tied to I", ring_tied_deck(BUILD / "deck_ring_tied"),
                     BUILD / "ring_tied"))
    matched = []
    for title, deck, run in runs:
        found = compare(deck, gds, netlist, run)
        print(f"{title}: {'match' if not found else 'no match'} ({run / 'doubler_extracted.cir'})")
        for line in found:
            print(f"  {line}")
        matched.append(not found)
    sys.exit(0 if matched[-1] else 1)


if __name__ == "__main__":
    main(sys.argv)
