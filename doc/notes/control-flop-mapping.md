# Control flops left unmapped by dfflibmap

The first synthesis run mapped only the rising-edge reset flops and left the falling-edge gate flops, the enabled flops and the set flop of the boost latch as generic cells, so BASE, BOOST and RDY had no driver in the netlist. The kit's library has no falling-edge flop and no flop with an asynchronous set, and dfflibmap does not convert these on its own. The script now runs `dfflegalize -cell $_DFF_PN0_ 01` first, which moves enables into logic and puts an inverter on the clock of each falling-edge flop. The boost latch is held as `boost_off`, which reset clears, so it maps to the same reset flop without an inverted output. The Liberty file is also read with `read_liberty -lib` so that `check -assert` knows the cells' pin directions.
