.subckt bias VDDB VSS VREF VCMT PBIAS PCASC NBIAS NCASC

* beta multiplier core, at half the current of the earlier core: the resistor
* is doubled and the nmos pair halved, so core_a and core_g keep their levels
xmp1 core_a core_g VDDB VDDB sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp2 core_g core_g VDDB VDDB sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn1 core_a core_a VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2a core_g core_a core_r VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2b core_g core_a core_r VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xrcore1 core_r core_m VSS rsil w=0.5u l=1000u
xrcore2 core_m VSS VSS rsil w=0.5u l=1000u

* start-up
xms3 start_n VSS VDDB VDDB sg13_lv_pmos w=0.15u l=20u ad=0.044p as=0.044p pd=0.88u ps=0.88u
xms2 start_n core_a VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xms1 core_g start_n core_a VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* pbias reference, wide-swing cascode
xmn3 PBIAS core_a VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp3c PBIAS PCASC pb_c VDDB sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp3 pb_c PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* pcasc, self-cascode: a copy of the preamplifier's pmos cascode at its current
* density over a triode device, so pcasc tracks that cascode's vsg plus a top
* source's vdsat; the triode device is short enough to sit near saturation,
* where its drop follows vdsat over the corners rather than 1/mobility
xmn4a pc_n1 core_a VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ three core units in series, about 0.5 uA
xmn4b pc_n2 core_a pc_n1 VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn4c PCASC core_a pc_n2 VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp4 PCASC PCASC pc_s VDDB sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ an eighth of the 8 um cascode at about an eighth of its current
xmp4t pc_s PCASC VDDB VDDB sg13_lv_pmos w=0.3u l=5u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* nbias reference, a quarter unit into four sink units in series
xmp5a nb_p1 PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp5b nb_p2 PBIAS nb_p1 VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp5c nb_p3 PBIAS nb_p2 VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp5d NBIAS PBIAS nb_p3 VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmn5a nb_n1 NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn5b nb_n2 NBIAS nb_n1 VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn5c nb_n3 NBIAS nb_n2 VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn5d NBIAS NBIAS nb_n3 VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ncasc, self-cascode as pcasc: the fold nodes sit at the triode device's drop
xmp6a nc_p1 PBIAS VDDB VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp6b nc_p2 PBIAS nc_p1 VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp6c nc_p3 PBIAS nc_p2 VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp6d NCASC PBIAS nc_p3 VDDB sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmn6 NCASC NCASC nc_s VSS sg13_lv_nmos w=0.6u l=0.5u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 4 um cascode at seven times the current
xmn6t nc_s NCASC VSS VSS sg13_lv_nmos w=0.15u l=6u ad=0.044p as=0.044p pd=0.88u ps=0.88u

* vcmt reference: 3/7 of VREF from seven matched rsil units, 157 kOhm in all
xrcm1 VREF cm_t1 VSS rsil w=0.5u l=1600u
xrcm2 cm_t1 cm_t2 VSS rsil w=0.5u l=1600u
xrcm3 cm_t2 cm_t3 VSS rsil w=0.5u l=1600u
xrcm4 cm_t3 cm_ref VSS rsil w=0.5u l=1600u
xrcm5 cm_ref cm_b1 VSS rsil w=0.5u l=1600u
xrcm6 cm_b1 cm_b2 VSS rsil w=0.5u l=1600u
xrcm7 cm_b2 VSS VSS rsil w=0.5u l=1600u
xcref cm_ref VSS cap_cmim w=20u l=20u $ filters the divider's noise and the reference's ripple

* vcmt buffer: a follower whose 1:4 nmos mirror sinks up to four times the input branch
* when VCMT is kicked high; the two sides' reset currents cancel here but for their common mode
xmb1 cm_tail PBIAS VDDB VDDB sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ two mirror units, about 3.8 uA at typ
xmb2 cm_d1 cm_ref cm_tail VDDB sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ a fifth of the tail
xmb3 VCMT VCMT cm_tail VDDB sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.16p pd=9.52u ps=14.16u $ four fingers of mb2, so the pair balances at equal gate voltages; unequal finger widths gave 20 to 160 mV of offset
xmb4 cm_d1 cm_d1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long for a small systematic offset
xmb5 VCMT cm_d1 VSS VSS sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.54p pd=3.52u ps=5.16u $ four fingers of mb4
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

.ends bias
