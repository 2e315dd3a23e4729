vcmt_supply, attempt 1: a cascoded core and a Vgs-fraction replica
==================================================================

The beta multiplier's core current rose by 20, 25 and 16% from 1.08 to 1.32 V at typ, slow_cold and fast_hot (a dc sweep of the bias cell alone, schematic), through drain-induced barrier lowering in the core NMOS on the resistor, which runs in weak inversion. The core device and the pbias reference got NMOS cascodes biased by two stacked diodes from a copy of the core mirror, the core resistor went from 1000 to 600 um, the start-up's pull-down to 4 by 1 um, and VCMT was built from 0.64 of a diode's Vgs (an rsil divider) plus four PTAT mirror units into the divider. ``signoff sim signoff/jinbridge.toml preamp_loop --corner C --at vdd=1.08,1.32`` (schematic) gave VCMT of 0.340 to 0.354 V at every corner and both supply ends, and every other user of the bias stayed met. At slow_cold the DC operating point of every deck holding the DAC with its drivers or sampler then failed every DC method and fell back to a transient one (the dac bench, convert's and cal_probe's DAC table, the model's array deck). Not kept.
