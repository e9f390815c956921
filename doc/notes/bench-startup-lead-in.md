# The start-up deck keeps its 1 us lead-in

The start-up deck holds EN low for 1 us before it enables the pump. The bench's supplies charge within the first 50 ns, so the lead-in was cut to 0.1 us, with the run ending 9.9 us after its start instead of 11.5 us, to save CPU time.

At ss that deck ran through. Its PMOS forward bias moved from 0.146 to 0.154 V and its p-well forward bias by 0.3 mV, because the nodes that float while the pump is disabled do not stand still after the supplies have charged. The flying nodes rose from 0.22 to 0.31 V, the n-wells from 0.37 to 0.44 V and MID from 0.15 to 0.19 V between 0.1 and 1 us, on junction leakage, so an earlier enable starts the burst from other levels.

At ff the same deck stopped with "Timestep too small" at 1.430 us, 1.33 us after enable, inside the start-up burst with the step at its 1 ns ceiling. ngspice named the isolbox diode of slice 0, stage 1, as in every stop of the whole pump at the default charge floor (design notes "Whole-pump runs stop at a clock edge" and "Slow CKG edge stopped the cosimulated runs at the default charge floor"). The runs were `signoff sim signoff/moundpump.toml sim --corner ss` and `--corner ff` on the schematic blocks and the extracted doubler.

The deck therefore keeps its 1 us lead-in, from which every corner has run through, and ends at 10.8 us instead. Up to that time its waveforms are those of the 11.5 us run, since an earlier end changes no time point before it.
