# Divider resistor heads

With every resistor at w = 0.5 um, the deviation from the trim line was 3.2 mV at ss and 5.9 mV at ff against 0.1 mV at tt. The 320 ohm of heads in each rhigh device do not follow the sheet resistance corner, and they were 8 % of each 4 kohm tap. The taps are now 2 um wide, where the heads are 80 ohm, which took ff to 2.6 mV; the rest at ff is not yet split between heads and switch leakage.
