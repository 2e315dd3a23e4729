.subckt preamp TOPP TOPN OUTP OUTN EQUALIZE PBIAS PCASC NBIAS NCASC VDD VSS

* tail, uncascoded, 3.5 units of the pbias reference
xmt1 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt2 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt3 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt4 tail PBIAS VDD VDD sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* input pair, wells on the common source; topp folds into the outn side
xmip fold_n TOPP tail tail sg13_lv_pmos w=24u l=0.5u ng=4 ad=2.9p as=4.3p pd=15.5u ps=23.2u $ weak inversion for gm per current and low 1/f noise
xmin fold_p TOPN tail tail sg13_lv_pmos w=24u l=0.5u ng=4 ad=2.9p as=4.3p pd=15.5u ps=23.2u

* folding sinks, long because their mismatch sets most of the offset
xmsp1 fold_p NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u
xmsp2 fold_p NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u
xmsp3 fold_p NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u
xmsn1 fold_n NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u
xmsn2 fold_n NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u
xmsn3 fold_n NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u

* cascodes
xmcp OUTP NCASC fold_p VSS sg13_lv_nmos w=1.5u l=0.5u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ below the density of its bias copy, which lifts the fold nodes for the sinks at ss, 1.08 V and -40 C
xmcn OUTN NCASC fold_n VSS sg13_lv_nmos w=1.5u l=0.5u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmpcp OUTP PCASC top_p VDD sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpcn OUTN PCASC top_n VDD sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* top sources, a fixed part and 1.4 times the common-mode amplifier's reference side
xmtp top_p PBIAS VDD VDD sg13_lv_pmos w=0.8u l=1u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmtn top_n PBIAS VDD VDD sg13_lv_pmos w=0.8u l=1u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmtcp top_p cmfb VDD VDD sg13_lv_pmos w=1.4u l=1u ad=0.406p as=0.406p pd=3.38u ps=3.38u
xmtcn top_n cmfb VDD VDD sg13_lv_pmos w=1.4u l=1u ad=0.406p as=0.406p pd=3.38u ps=3.38u

* diode loads, each about half of its branch
xmdp OUTP OUTP VSS VSS sg13_lv_nmos w=0.15u l=6u ad=0.044p as=0.044p pd=0.88u ps=0.88u $ strong inversion, I/gm near 0.2 V, so the offset current of a mismatch seed moves its gm little
xmdn OUTN OUTN VSS VSS sg13_lv_nmos w=0.15u l=6u ad=0.044p as=0.044p pd=0.88u ps=0.88u

* replica load diode on a quarter unit of pbias, the common-mode reference
xmrs reference PBIAS VDD VDD sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmdr reference reference VSS VSS sg13_lv_nmos w=0.15u l=6u ad=0.044p as=0.044p pd=0.88u ps=0.88u

* common-mode amplifier; each output drives half of its sensing side
xmct cm_tail NBIAS VSS VSS sg13_lv_nmos w=1.6u l=1.5u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ a copy of one folding sink, so its current tracks theirs over the corners
xmca cm_a OUTP cm_tail VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmca2 cm_a OUTN cm_tail VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmcb cmfb reference cm_tail VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmcb2 cmfb reference cm_tail VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmla cm_a cm_a VDD VDD sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmlb cmfb cmfb VDD VDD sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* equalizing switches, on from the latch's decision until the top plates have settled after
* the dac step in the next reset. hold is discharged through a replica of a plate driver's
* switch, which follows the drivers' gate drive from VDD and the cap corner, and through rsil,
* which adds a part that does not scale with the supply and slows when hot. The plates settle
* nearly as slowly at 1.32 V as at 1.08 V at slow_cold, and at fast_hot and 1.08 V nearly as
* slowly as at typ, which the replica alone does not follow.
xmeqb equalize_b EQUALIZE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmeqbn equalize_b EQUALIZE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmhp hold equalize_b VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ recharges hold within the shortest decided phase at slow_cold

* plate driver replica
xmrp replica_gate EQUALIZE VDD VDD sg13_lv_pmos w=0.3u l=1.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ the drivers' weak pull-up, so the replica switch turns on as late as theirs
xmrn replica_gate EQUALIZE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xrr1 hold replica_r VSS rsil w=0.5u l=1000u $ two units of the bias cell's size
xrr2 replica_r replica_d VSS rsil w=0.5u l=1000u
xmrs1 replica_d replica_gate replica_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.044p as=0.044p pd=0.88u ps=0.88u $ two unit plate switches in series
xmrs2 replica_s replica_gate VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.044p as=0.044p pd=0.88u ps=0.88u
xchold hold VSS cap_cmim w=16u l=16u $ release 2 ns or more after the plates settle to 0.1 LSB, at every corner and supply end and at the slow_bcs crossing
xmsbp switch_b hold VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmsbn switch_b hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmswp switch switch_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmswn switch switch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmeon OUTP switch OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmeop OUTP switch_b OUTN VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmef fold_p switch fold_n VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* output capacitance: at fixed gain the integrated input noise goes as 1/C
xcop OUTP VSS cap_cmim w=5u l=5u
xcon OUTN VSS cap_cmim w=5u l=5u

* wire loads
xwo1 OUTP VSS cparasitic c=5f
xwo2 OUTN VSS cparasitic c=5f
xwf1 fold_p VSS cparasitic c=3f
xwf2 fold_n VSS cparasitic c=3f
xwt tail VSS cparasitic c=3f
xweq EQUALIZE VSS cparasitic c=5f

.ends preamp
