# Driver plate crossing level

With the pull-down chain sized for the same taper as the pull-up chain, the plates of a stage crossed at 37 % of VDD at tt. The pull-up chain has three inverters and the pull-down chain two, so the pull-down started about 45 ps earlier, and the plate step was mostly over before the other plate began to rise. Once both last stages were made slow to turn on (see the note on plate slew), the crossing level was set by the two Miller-limited slopes instead, and it moves by about 10 % of VDD for 0.1 um of length in the weak pull-up of the NMOS gate. That device is now 0.3 um by 0.6 um, which puts the crossing at 52 % at tt, 52 to 54 % at ff and 44 % at ss in the slice.
