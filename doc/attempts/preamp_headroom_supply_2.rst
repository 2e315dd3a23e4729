preamp_headroom_supply, attempt 2: a wider common-mode pair
===========================================================

With the 2 um PCASC diode, the common-mode amplifier's pair was made four and eight times wider (copies of the preamp_loop bench, schematic). The common-mode loop's phase margin fell to 17 to 39 deg and the margin at ff and 1.08 V was still -3.4 mV. Not taken.
