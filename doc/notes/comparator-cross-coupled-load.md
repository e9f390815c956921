# Comparator with cross-coupled loads

The first comparator used diode loads with a cross-coupled PMOS pair (ratio 0.96) for hysteresis. At a 0.9 uA tail its delay was about 200 ns at tt, because the load node on the off side rises almost to VDD and must come back down on the small overdrive current alone. The hysteresis now comes from a 16 nA current that the output steers into one diode load, and the loads stay linear, so their nodes swing only a few tens of millivolts before the decision.
