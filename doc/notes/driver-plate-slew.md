# Plate slew at the first clock edge

While its flying node floats, a plate carries only the parasitic capacitance of that node, so a last stage with a fast gate stepped the plate by about 1 V in 0.3 ns. At the first clock edge the rising node was never refilled to IN, and it led its well by 0.35 V at ff even with 60 um well selectors. Each last-stage device now turns on through a weak gate driver (0.3 um by 0.5 um for the PMOS gate, 0.3 um by 0.6 um for the NMOS gate) and turns off through a strong one, so the plate moves on the Miller plateau at about 1.6 V/ns and the turn-off stays inside the dead time. The first-edge forward bias fell to 0.18 V at tt and 0.21 V at ff.
