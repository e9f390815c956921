# First DRC runs of the doubler

The first drawing broke three rules of the kit's KLayout deck, each fixed in `layout/doubler.py`:

| Rule | Cause | Fix |
|---|---|---|
| V3.b1, V4.b1 | the via stack from TopMetal1 to Metal3 at each flying node held arrays of more than three rows and columns at the plain 0.22 um space | arrays larger than three by three take 0.29 um |
| via1 off grid | via positions centred in a box were rounded to 1 nm | every via position is snapped to the 5 nm grid |
| M1.d | Metal1 pads over single gate contacts of 0.30 by 0.26 um were under 0.09 um2 | the pads are 0.32 um tall |
