# Extracted fingers as devices of their own

Magic extracts each finger of a multi-finger transistor as a device of its own, so the extracted doubler held 29 MOS instances where the schematic draws 9. A whole-pump run holds eight doublers, and ngspice evaluates the compact model of every instance at every iteration, so the split fingers raised the doublers' share of the pump's model instances from 72 to 232, and the whole pump's from 739 to 899.

`layout/extract.py` now joins the fingers of one transistor into one device. Fingers join where they share the model, gate, bulk, finger width and length, and the same two nets on drain and source in either order. The joined device takes the summed width and the finger count as `ng`, and each of its nets the sum of the diffusion areas and perimeters that Magic gave the fingers on that net. The 9 joined devices of the drawn doubler have the schematic's widths, lengths and finger counts. The wiring capacitance is left as extracted.

The first 2 us of the start-up deck of `make mc` at tt (nominal draw, logic in Icarus) ran once with each netlist, both at once on an otherwise loaded machine. The joined netlist took 120 s of analysis time against 152 s, and VHV at 2 us read 1.2814 V against 1.2804 V.
