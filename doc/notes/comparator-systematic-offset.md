# Comparator systematic offset

With a plain inverter after the second stage, the comparator tripped 2.2 mV away from the reference at tt. The second stage sits near 0.37 V at balance while the inverter switches near 0.56 V, and the second stage gain of about 100 cannot cover the difference. The stage after out2 is now a replica of the NMOS mirror and its PMOS copy, so it switches where out2 equals the mirror node, and the systematic offset is about 0.2 mV at every corner.
