# Comparator second stage offset

With the output inverter of the push-pull second stage tripping at mid-supply, the comparator showed about 1.8 mV of systematic offset at tt. At the decision the copy devices xmcopyb and xmpull sat at drain voltages far from those of their diode-connected partners, and the resulting current error was about 8 mV at the input of the second stage. The first inverter now trips low, near the turn node, which brings the offset to about 0.6 mV at every corner. In the first sized version the NMOS mirror at 0.25 um2 was the largest mismatch term, so xmturn and xmpull are now 0.75 um2 each.
