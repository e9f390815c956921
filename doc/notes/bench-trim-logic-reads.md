# Trim reads with the logic in Icarus

The trim bench ran its four reads in one ngspice session through `alterparam` and `reset`, so that a sample kept one mismatch draw. With the control logic in Icarus through d_cosim, the logic of every read after the first never left its initial state: ngspice warned "mismatched XSPICE/co-simulator input counts: 4/0", BASE and BOOST stayed low, and at exit Icarus reported "This VVP simulation has already run and can not be reused". Icarus runs one simulation a process, and a reset circuit builds its d_cosim instance again.

Each read now runs in an ngspice process of its own from the same deck and seed. After its `reset` each read lists the expanded netlist, and the bench compares a digest of every compact-model instance and model line (drawn geometry, delvto, factuo and the resistors' sheet resistance) with that of the first read, and fails if they differ. The digest is the same for one seed at 1.1, 1.2 and 1.3 V and at -20, 27 and 85 C, and differs between seeds. The bridges of the logic take their levels from the supply, so their models are left out of it.
