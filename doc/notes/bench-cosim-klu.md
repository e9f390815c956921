# The cosimulated decks stay on the Sparse solver

ngspice solves the whole pump with its Sparse 1.3 matrix package unless a deck asks for KLU. KLU was tried on the cosimulated decks at ss to lower their CPU time.

The heavy deck with `.options klu` stopped before its first time point with "doAnalyses: out of memory". ngspice warned that KLU cannot create a matrix element for an `.ic`, so the held nodes of the regulating start had no entry to hold them by, and the operating point failed. The decks that hold nodes by `.ic`, which are all those that start in regulation, therefore cannot use KLU as they stand.

The start-up deck sets no node, since it runs under `uic` from 0 V, and it ran through with KLU. Its figures agreed with those of the Sparse run within 0.005 mV of ripple and 0.001 points of efficiency, and its CPU was 637 s against 663 s, two runs on the same loaded machine that differ by less than the spread of such runs. Both were `signoff sim signoff/moundpump.toml sim --corner ss` on the schematic blocks and the extracted doubler. The gain does not justify a second solver in one set of decks, so every deck keeps Sparse.
