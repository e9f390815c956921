# The disable bench disabled a pump that had not yet regulated at ss

The disable bench started from the regulating state with the reset delay empty, so the control logic stayed in reset for the delay's full length. At ss that ended at about 0.55 us, and only one stroke had run when EN fell at 0.6 us, so the first disable at ss was not a disable in regulation.

The bench now starts from `benches/reading.sp`, whose reset delay starts 0.1 V under the detector's trip point and releases the logic within about 80 ns (design note on the steady trim start). The pump then regulates for about 0.5 us before the first disable at every corner. In `signoff sim signoff/moundpump.toml disable --corner ss` before the plate hold (run disable_read_ss, extracted doubler and schematic blocks), the figures read 0.075 V (PMOS) and 0.072 V (p-well) while disabled and 0.103 and 0.188 V at re-enable from 2.54 V, against 0.077, 0.098, 0.105 and 0.184 V from 2.46 V with the full reset.
