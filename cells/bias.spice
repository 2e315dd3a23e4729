.subckt bias VDDB VSS VCMT PBIAS PCASC NBIAS NCASC

* beta multiplier core
xmp1 core_a core_g VDDB VDDB sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp2 core_g core_g VDDB VDDB sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn1a core_a core_a VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn1b core_a core_a VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2a core_c core_a core_r VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2b core_c core_a core_r VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2c core_c core_a core_r VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2d core_c core_a core_r VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2e core_g core_k core_c VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ keeps mn2's drain off the supply; in weak inversion drain-induced barrier lowering moved the current 1.5% for 1%
xrcore core_r VSS VSS rsil w=0.5u l=600u $ 8.4 kOhm, about 3 uA a branch at typ

* cascode bias for the core and the pbias reference, two diodes from the core's own current
xmp8 core_k core_g VDDB VDDB sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn8a core_k core_k core_m VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn8b core_m core_m VSS VSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ wide, so mn2e stays saturated under core_g at ss, 1.08 V and -40 C

* start-up
xms3 start_n VSS VDDB VDDB sg13_lv_pmos w=0.15u l=20u ad=0.044p as=0.044p pd=0.88u ps=0.88u
xms2 start_n core_a VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ strong enough to hold start_n low at ss and -40 C, where ms1 would leak into the core
xms1 core_g start_n core_a VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* pbias reference, wide-swing cascode
xmn3 pb_n core_a VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn3c PBIAS core_k pb_n VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmp3c PBIAS PCASC pb_c VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp3 pb_c PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* pcasc
xmn4 PCASC core_a VSS VSS sg13_lv_nmos w=1.5u l=1u ad=0.44p as=0.44p pd=3.58u ps=3.58u $ narrower than mn3: uncascoded, its drain sits higher and it runs more current for its width
xmp4 PCASC PCASC VDDB VDDB sg13_lv_pmos w=1u l=5u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* nbias reference, wide-swing cascode
xmp5 nb_p PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp5c NBIAS PCASC nb_p VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmn5c NBIAS NCASC nb_c VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn5 nb_c NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ncasc
xmp6 nc_p PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp6c NCASC PCASC nc_p VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmn6 NCASC NCASC VSS VSS sg13_lv_nmos w=0.5u l=9u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* vcmt replica: 0.64 of a diode's vgs from the rcm1-rcm2 divider, plus four ptat units into
* the divider's 27 kOhm; the temperature terms cancel, and rsil enters only as a ratio
xmp7 cm_p PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp7c cm_d PCASC cm_p VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmn7 cm_d cm_d VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrcm1 cm_d cm_ref VSS rsil w=0.5u l=3000u
xrcm2 cm_ref VSS VSS rsil w=0.5u l=5300u
xmp9a cm_qa PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9ac cm_ref PCASC cm_qa VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9b cm_qb PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9bc cm_ref PCASC cm_qb VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9c cm_qc PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9cc cm_ref PCASC cm_qc VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9d cm_qd PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp9dc cm_ref PCASC cm_qd VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xcref cm_ref VSS cap_cmim w=20u l=20u $ filters the replica's noise

* vcmt buffer: the reset gates dump up to 4 pC on VCMT each conversion, which the
* replica alone took microseconds to return; a follower with a 1:4 mirror brings it back
xmb1 cm_tail PBIAS VDDB VDDB sg13_lv_pmos w=96u l=1u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.6u $ 24 mirror units, about 44 uA, for the reset load's recovery; no cascode for headroom at 1.08 V
xmb2 cm_d1 cm_ref cm_tail VDDB sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ a fifth of the tail: the 1:4 mirror sinks four tails when VCMT is kicked high; wide for gm
xmb3 VCMT VCMT cm_tail VDDB sg13_lv_pmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ four times mb2, so the pair balances at equal gate voltages
xmb4 cm_d1 cm_d1 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ long for a small systematic offset
xmb5 VCMT cm_d1 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ four times mb4
xcvcmt VCMT VSS cap_cmim w=40u l=40u $ output pole, dominant with the reset load

* wire loads; the outputs run across the macro to the preamplifier and the sampler
xwpb PBIAS VSS cparasitic c=30f
xwpc PCASC VSS cparasitic c=30f
xwnb NBIAS VSS cparasitic c=30f
xwnc NCASC VSS cparasitic c=30f
xwcm VCMT VSS cparasitic c=30f
xwca core_a VSS cparasitic c=1f
xwcg core_g VSS cparasitic c=1f
xwcr cm_ref VSS cparasitic c=1f
xwck core_k VSS cparasitic c=1f
xwcd cm_d VSS cparasitic c=1f

.ends bias
