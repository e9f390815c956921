# Isolated p-well lost in a hierarchical layout

The first layout placed each PCell as a subcell of the doubler. Magic then extracted the four NMOS of the isolbox with the substrate (VSS) as their body, although the isolbox cell held the nBuLay and its ring. Magic extracts each subcell on its own, so the region under a device in the refill or selector cell is substrate there, and the nBuLay of the sibling isolbox cell never shields it.

`layout/doubler.py` now flattens the cell before it writes the GDS. In the flat cell Magic gives the isolated p-well a node of its own (`pwell`), which the refill and p-well selector NMOS take as their body.
