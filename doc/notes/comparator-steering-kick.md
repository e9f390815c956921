# Comparator steering switch kickback

When both hysteresis switches were driven by full-swing logic edges, the output chattered at the trip point at tt and the falling trip point was lost. The overlap capacitance of each switch couples its gate edge into x or y in the direction opposite to the decision, by a few millivolts on about 35 fF. Each switch now has a shorted dummy of half its width on the same node, driven by the opposite phase, so the two edges cancel.
