# Trim reads in one session read a code change before the divider settled

To save the operating point and the reset of every read, the trim bench was changed to take the reads at one supply and temperature in one ngspice session, stepping the trim pins from code 0 to code 15 (and through code 8 at tt) while the transient paused. At ss all five samples completed at the default charge floor, but at ff sample 2 read 3.074 V at code 15 and the routine chose code 10, which verified at 3.034 V. The means of the cycles after the code change were 3.040, 3.067 and 3.083 V, still climbing 2 us after the change.

The capacitive dividers on FB and FBB hold the resistive ratio of code 8, so a code change leaves FB off its new resistive share, and FB returns to it only with the time constant of the string's resistance and those capacitors, several microseconds. A read that starts from its own operating point has FB on its share from the first time point, which is also what a tester sees after it has waited for a code change to settle.

Each read is therefore again a session of its own, started from its operating point. The samples of that shared-session run are not used for any figure.
