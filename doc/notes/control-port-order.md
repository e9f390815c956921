# Control subcircuit port order

With `read_slang` the netlist written by Yosys listed the ports as RSTB, CK, ABOVE and so on, not in the order of the SystemVerilog declaration. The converter takes the module's order by default, so the subcircuit's first two ports would have swapped the clock and the reset at every instance. The script reads the design with `read_verilog -sv`, which keeps the declared order, and the build passes the order CK RSTB ABOVE LOW BASE BOOST RDY to the converter explicitly, which refuses any order that is not a permutation of the module's ports.
