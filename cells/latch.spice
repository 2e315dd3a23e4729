.subckt latch OUTP OUTN LATCH_SET DECISION EQUALIZE VDD VSS

* clock buffer
xmck1p clock_b LATCH_SET VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmck1n clock_b LATCH_SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmck2p clock clock_b VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmck2n clock clock_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* strongarm core; la falls first when outp is above outn
xmtail tail clock VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmin1 node_a OUTP tail VSS sg13_lv_nmos w=4u l=0.2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmin2 node_b OUTN tail VSS sg13_lv_nmos w=4u l=0.2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmxn1 la lb node_a VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmxn2 lb la node_b VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmxp1 la lb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmxp2 lb la VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* reset to vdd while latch_set is low
xmr1 la clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmr2 lb clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmr3 node_a clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmr4 node_b clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* isolation inverters, so la and lb see the same load after every reset
* whatever the set-reset latch holds
xmia_p set_a la VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, for a low threshold: the loser's dip to about 0.7 V leaves set_a near 0
xmia_n set_a la VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmib_p set_b lb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ mirror of xmia_p
xmib_n set_b lb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* nor sr latch, holds through the reset phase
xmq1p q_b_s set_a VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pmos pair at four times the nmos for a balanced nor
xmq2p q_b q q_b_s VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmq1n q_b set_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmq2n q_b q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmqb1p q_s set_b VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmqb2p q q_b q_s VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmqb1n q set_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmqb2n q q_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* decided: high once either isolation inverter has tripped, low again in reset; it releases
* the preamplifier's equalizing switches only after the regenerating nodes are back at VDD
xmdn1p undecided_s set_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmdn2p undecided set_b undecided_s VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmdn1n undecided set_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmdn2n undecided set_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmeqp EQUALIZE undecided VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmeqn EQUALIZE undecided VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* output buffer and its mirror-image dummy
xmop DECISION q_b VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmon DECISION q_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmdp dummy q VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmdn dummy q VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* wire loads
xwla la VSS cparasitic c=1f
xwlb lb VSS cparasitic c=1f
xwsa set_a VSS cparasitic c=1f
xwsb set_b VSS cparasitic c=1f
xwck clock VSS cparasitic c=2f
xwd DECISION VSS cparasitic c=10f
xweq EQUALIZE VSS cparasitic c=5f

.ends latch
