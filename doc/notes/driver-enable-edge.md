# Plates rising at enable

With the supply switch gate driven straight from ENB, the plates whose pull-up was already selected rose by VDD within a few nanoseconds of ENB falling, and their flying nodes led the wells by 0.53 V at tt. Only one plate of each stage moves at this edge, so the well selector gets no drive until that node is a threshold above the other one, and the well is held only at VDD - Vth by the pre-bias follower. A 50 kOhm rhigh in series with the switch gate brought this to 0.25 V at tt but left 0.31 V at ss, where the selector threshold is highest. With 200 kOhm the plates rise over about 50 ns and the figure is 0.29 V at ss, which is the least margin of the start-up.
