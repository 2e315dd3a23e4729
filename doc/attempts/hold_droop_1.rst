hold_droop, attempt 1: a longer reset gate
==========================================

A DC simulation of one kit NMOS at ff and 85 C (schematic, a deck outside the project's benches), with 0.43 V across it and its source 80 mV below its gate, gave 71 nA at 6 by 0.13 um. At the same on-resistance a 0.25 um gate conducted 1056 nA, because the kit's short devices have the higher threshold. Not taken.
