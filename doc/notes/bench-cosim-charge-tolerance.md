# The cosimulated decks still need the small charge floor

With the control logic in Icarus, the femtofarad flop nodes leave the analog circuit, so the whole-pump decks that use the cosimulated view were tried at ngspice's default `chgtol` of 1e-14 C to save CPU time. On a 2.5 us trim read at tt, code 8 and 50 uA, the default took 96 s of one thread against 217 s with `chgtol=1e-16` and 164 s with 1e-15, and the mean of VHV, the ripple and the efficiency moved by 0.02 mV, 0.02 mV and 0.03 points.

The default failed on the trim bench, however. With two mismatch samples at ss and two at ff, the code-8 read at ss (1.1 V, -20 C) of one sample stopped with "timestep too small" at 0.50 us, about 0.2 us after reset release, where the comparators and the clock generators switch while the four slices start. ngspice named the isolbox diode of slice 0, stage 1, as in every such stop. The comparators, the input and output kit cells of the view and the clock generators keep nodes of a few femtofarads at transistor level, so the cause found for the transistor-level logic holds here too. The cosimulated decks therefore keep `chgtol=1e-16`, and the trim bench saves its time by ending each read after a count of whole regulation cycles instead.

The no-load deck, which keeps the logic at transistor level, was also run with reltol 1e-3 in place of its 1e-4. With `chgtol=1e-15` it stopped at 0.938 us and with `chgtol=1e-16` at 0.988 us, both at the first regeneration of the ABOVE comparator after reset release, so the transistor-level decks keep reltol 1e-4.
