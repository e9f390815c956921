# P-well discharge to VSS while IN is low

A first fix for the p-well that stands over IN after power-up held the p-well at VSS while the stage input was low. An inverter on IN (HV, 0.5 um devices) drove an HV NMOS of 1 um from the p-well to VSS. In the start-up bench it kept the n+ forward bias at 0.15 V (tt), 0.13 V (ss) and 0.18 V (ff), but the disabled supply current at ff and 85 C rose from 164 nA to 6.0 uA.

While disabled, A and B float at about 0.36 V at ff and 85 C and the well sits at VDD - Vth on its pre-bias follower. With the p-well at VSS, the p-well selector NMOS and the well selector PMOS both conduct below threshold, so the follower feeds 0.52 uA a stage through A and B into VSS. The inverter also drew up to 19 nA in stage 2, whose input MID floats at 0.37 V. Once leakage has settled, IN floats at 0.3 to 0.5 V and MID at 0.6 to 0.7 V, so a detector on IN has no clean level to switch on. The discharge was removed, and the fix that replaced it adds no DC path (note "P-well coupled up at power-up").
