# LVS of the isolbox

The doubler's refill and p-well selector NMOS sit in an isolbox, and neither LVS path at hand matches it as drawn.

signoff's LVS refuses the schematic before any comparison: it reports that `xisolation` uses `isolbox`, which is neither a defined subcircuit nor a device of the kit, also when the line is written as a D element. signoff also reports that Magic cannot extract the isolbox, and asks for the project's own extracted netlist. `layout/extract.py` writes it from Magic's extraction of the flat cell, with the drawn isolbox added between the p-well and ring nodes that Magic finds, so signoff's `pex` and the stage bench run on the drawn cell.

The kit's KLayout LVS recognises the isolbox (its nBuLay inside Recog.diode and its `isolbox` text on TEXT) and extracts every device of the doubler with the right nets, except one. Its deck joins the isolbox's I terminal to the nBuLay alone, and joins the nBuLay to no other layer, so I comes out as a net of its own instead of the n-well ring's net `well`. The comparison therefore fails at that terminal only. Two further inputs had to be written as the deck expects: net names come from the text purpose (datatype 25), so every port carries a text label beside its pin, and the deck reads CDL, so `layout/lvs.py` writes the schematic's subcircuit calls of kit devices as M, C and D elements.

`layout/lvs.py --tie-ring` runs the comparison a second time on a copy of the kit's deck in which the n+ ring inside the isolbox's Recog.diode is joined to the I terminal, as the ring is joined to the nBuLay in silicon. With that one change the layout matches the schematic.
