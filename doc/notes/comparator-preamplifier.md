# Comparator preamplifier and push-pull second stage

The comparator with diode loads, a single NMOS mirror and a replica stage took 97 ns at tt and 117 ns at ss for 5 mV of overdrive. Every node in the signal path was a gate of a long mirror device at a few hundred nanoamperes, and the replica stage slewed its output on one 0.22 uA sink. The comparator now has a resistor-loaded preamplifier (gain near 7, no gate load on x and y), a second stage whose left node is pulled up by a PMOS copy of one side and down by an NMOS mirror of the other, and an inverter chain. The delay is 28 ns at tt and 36 ns at ss for 3.3 uA and 1.9 uA.
