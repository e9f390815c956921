# P-well coupled up at power-up

In the start-up bench the n+ terminals stood up to 0.44 V under their isolated p-well (0.427 V at tt, 0.438 V at ss, 0.427 V at ff, schematic). At power-up the pre-bias follower charges the well to about VDD - Vth within 100 ns, and the isolbox junction, which is most of the p-well's capacitance, couples the p-well up with it to about 0.46 V at tt. VIN stays near 0.06 V behind its 40 pF of decoupling, so the p-well stood 0.40 V over IN for the whole disabled time. The driver rails, coupled up to about 0.77 V at the same time, also charge every plate and flying node to about 0.27 V through the last-stage PMOS. At the enable edge the low plate falls first and takes its node to VSS before the other node rises, so the p-well selector has no gate drive and the p-well stays where it was, 0.43 V over the falling node.

The failure belongs to the first microseconds after power-up. Started from the operating point with EN low, the same deck gives 0.22 V over IN while disabled and 0.26 V at the enable edge at tt, because by then the plates have leaked down to VSS and no node falls at the edge.

A cap_cmim of 0.5 pF from the p-well to VSS now divides the coupling down, so the p-well stays under 0.21 V until enable at every corner. Up to the first strokes the n+ forward bias is 0.18 V (tt), 0.16 V (ss) and 0.22 V (ff), the largest now at the first stroke of stage 2, where the selector must take the larger p-well down with a node that dips under VSS. The load step at ff gives 0.24 V on the same stage-2 node, against 0.20 V without the capacitor. A larger capacitor (1 pF) gave 0.09 V at the edge but 0.24 V at the first stroke at ff.
