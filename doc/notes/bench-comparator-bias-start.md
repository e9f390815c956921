# Regulating start with the comparators still unbiased

A trim read that started in regulation at code 0 overshot to 3.14 V and then drooped for a microsecond, reading 3.03 V where 2.84 V was set. The comparator bias comes from a 4.1 MOhm rhigh resistor into a diode, and from 0 V it takes about 2 us to reach the diode voltage, so ABOVE stayed low and the boost slices ran well past the set point. The divider taps had also started low, because the comparator inputs and the tree nodes began at 0 V and shared charge with the taps. The initial state now sets both trees and the comparator inputs to 0.6 V. It also sets the bias nodes near their diode voltage, but ngspice cannot set the internal nodes of the rhigh devices, and in a run at code 0 the bias node still started from 0 V, so each read still spends its first 0.7 us settling and the reads are only as good as that settling.
