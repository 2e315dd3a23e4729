.subckt preamp TOPP TOPN OUTP OUTN PBIAS PCASC NBIAS NCASC VDD VSS

* tail, uncascoded, 14 units of the pbias reference
xmt1 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt2 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt3 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt4 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt5 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt6 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt7 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt8 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt9 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt10 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt11 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt12 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt13 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmt14 tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* input pair, wells on the common source; topp folds into the outn side
xmip fold_n TOPP tail tail sg13_lv_pmos w=24u l=0.5u ng=4 ad=2.9p as=4.3p pd=15.5u ps=23.2u
xmin fold_p TOPN tail tail sg13_lv_pmos w=24u l=0.5u ng=4 ad=2.9p as=4.3p pd=15.5u ps=23.2u

* folding sinks, 6 units of the nbias reference and 2 common-mode units a side
xmsp1 fold_p NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsp2 fold_p NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsp3 fold_p NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsp4 fold_p NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsp5 fold_p NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsp6 fold_p NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmscp1 fold_p cmfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmscp2 fold_p cmfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn1 fold_n NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn2 fold_n NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn3 fold_n NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn4 fold_n NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn5 fold_n NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn6 fold_n NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmscn1 fold_n cmfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmscn2 fold_n cmfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* cascodes
xmcp OUTP NCASC fold_p VSS sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmcn OUTN NCASC fold_n VSS sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmpcp OUTP PCASC top_p VDD sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmpcn OUTN PCASC top_n VDD sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* top sources, 2 units a side; little current here keeps their noise low
xmtp1 top_p PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmtp2 top_p PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmtn1 top_n PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmtn2 top_n PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* diode load; its current against the input current sets the gain near 25 dB.
* narrow and long, so the diodes run in moderate inversion: vgs stays well above
* vdsat at ff and 85 C, and their gm and noise are lower than in weak inversion
xmdp OUTP OUTP sense VSS sg13_lv_nmos w=1u l=1.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmdn OUTN OUTN sense VSS sg13_lv_nmos w=1u l=1.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmds sense NBIAS VSS VSS sg13_lv_nmos w=2u l=4.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* replica of one load diode on ncasc, the common-mode reference
xmdr VDD NCASC reference VSS sg13_lv_nmos w=4u l=1.2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmdrs reference NBIAS VSS VSS sg13_lv_nmos w=2u l=4.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* common-mode amplifier
xmct1 cm_tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmct2 cm_tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmct3 cm_tail PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmca cm_a sense cm_tail cm_tail sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmcb cmfb reference cm_tail cm_tail sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmla cm_a cm_a VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmlb cmfb cmfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* wire loads
xwo1 OUTP VSS cparasitic c=5f
xwo2 OUTN VSS cparasitic c=5f
xwf1 fold_p VSS cparasitic c=3f
xwf2 fold_n VSS cparasitic c=3f
xwt tail VSS cparasitic c=3f

.ends preamp
