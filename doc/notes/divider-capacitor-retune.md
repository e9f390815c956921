# Divider capacitor after the comparator change

After the comparator input pair grew from 40 um2 to 60 um2, the taps followed a VHV step by only 91 % within 30 ns at tt, and the rest came with the 1 us string time constant, so the 90 % step delay jumped between 8 ns and 200 ns. The comparator inputs and tree junctions at tap 7 now add about 0.86 pF, and the lower capacitor is reduced from 0.9 pF to 0.73 pF to restore the ratio.
