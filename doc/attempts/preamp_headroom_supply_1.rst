preamp_headroom_supply, attempt 1: a wider PCASC diode
======================================================

The output common mode follows NCASC, about 0.65 V at ff and 85 C, and PCASC sits 0.74 V below VDD, so at 1.08 V the PMOS output cascodes and the common-mode amplifier's tail run short. Widening the PCASC diode from 1 to 2 um (copies of the preamp_loop bench, schematic) left the common-mode amplifier's tail short, 28.6 mV at typ and 1.08 V and -40.7 mV at ff and 1.08 V, and 3 um moved the shortfall to the top sources, 3.3 mV at slow_cold. Not taken.
