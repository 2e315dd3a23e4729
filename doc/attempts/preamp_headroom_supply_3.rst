preamp_headroom_supply, attempt 3: a lower output common mode
=============================================================

Narrowing the replica of the load diode on NCASC from 8 to 4 and 2 um lowered the output common mode (copies of the preamp_loop bench, schematic). It gave 60.3 and 97.4 mV at typ and 1.08 V, but -14.3 and -0.3 mV at ff and 1.08 V, where the NMOS output cascodes then run short, and 41.7 mV at ff and 1.32 V. Not taken. With this stack of devices the common-mode window at ff, 85 C and 1.08 V is closed.
