# Divider capacitive ratio

The capacitive divider at tap 7 was first sized from the resistor ratio alone, and the taps lagged a VHV step by 290 ns at tt. The comparator input pairs hang on the taps through the switch trees, and with the tree switches and the string they add about 0.7 pF at tap 7, so the lower capacitor carried too much. The lower capacitor is now 0.9 pF against 0.4 pF on top, and FB settles to 90 % within 6 ns at tt. Any change of the comparator input pair or of the switch width moves this ratio and needs the step bench again.
