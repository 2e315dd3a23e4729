.subckt sampler VINP VINN BP5 BP6 BP7 BP8 BP9 BP10 BN5 BN6 BN7 BN8 BN9 BN10 TOPP TOPN XP XN VCMT SAMPLE SAMPLE_TOP VDD VSS

* sampling phases
xmsbp sb SAMPLE VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ pmos switch gates of both sides
xmsbn sb SAMPLE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half the pmos
xmsdp sd sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ dummy gates and bootstrap
xmsdn sd sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half the pmos

* bootstrap P
xcbp btp bbp cap_cmim w=18u l=18u $ 0.49 pF, twenty times the switch gates
xmbotp bbp sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the capacitor
xmchgp btp gp VDD btp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the capacitor
xmonp gp pgp btp btp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ lifts 13 um of gate in a few ns
xmpgop pgp gp btp btp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only holds mon off
xmpgap pgp sd bbp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ starts mon
xmpgbp pgp gp bbp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeps mon on at high input
xminp VINP gp bbp VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts the capacitor onto the input
xmdsap gp VDD gmp VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ keeps mdsb below vdd
xmdsbp gmp sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges the gates

* input gates P, 0.4 um a unit for equal rc
xmnp5 VINP gp BP5 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 1 unit
xmpp5 VINP sb BP5 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as the nmos
xmdnp5 BP5 sb BP5 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy
xmdpp5 BP5 sd BP5 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy
xmnp6 VINP gp BP6 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 2 units
xmpp6 VINP sb BP6 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as the nmos
xmdnp6 BP6 sb BP6 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ half-size dummy
xmdpp6 BP6 sd BP6 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ half-size dummy
xmnp7 VINP gp BP7 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 4 units
xmpp7 VINP sb BP7 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as the nmos
xmdnp7 BP7 sb BP7 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ half-size dummy
xmdpp7 BP7 sd BP7 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ half-size dummy
xmnp8 VINP gp BP8 VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ 8 units
xmpp8 VINP sb BP8 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ as the nmos
xmdnp8 BP8 sb BP8 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ half-size dummy
xmdpp8 BP8 sd BP8 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ half-size dummy
xmnp9 VINP gp BP9 VSS sg13_lv_nmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u $ 16 units
xmpp9 VINP sb BP9 VDD sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u $ as the nmos
xmdnp9 BP9 sb BP9 VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ half-size dummy
xmdpp9 BP9 sd BP9 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ half-size dummy
xmnp10 VINP gp BP10 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 1 unit
xmpp10 VINP sb BP10 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as the nmos
xmdnp10 BP10 sb BP10 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy
xmdpp10 BP10 sd BP10 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy

* bootstrap N
xcbn btn bbn cap_cmim w=18u l=18u $ 0.49 pF, twenty times the switch gates
xmbotn bbn sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the capacitor
xmchgn btn gn VDD btn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the capacitor
xmonn gn pgn btn btn sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ lifts 13 um of gate in a few ns
xmpgon pgn gn btn btn sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only holds mon off
xmpgan pgn sd bbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ starts mon
xmpgbn pgn gn bbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeps mon on at high input
xminn VINN gn bbn VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts the capacitor onto the input
xmdsan gn VDD gmn VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ keeps mdsb below vdd
xmdsbn gmn sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges the gates

* input gates N, 0.4 um a unit for equal rc
xmnn5 VINN gn BN5 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 1 unit
xmpn5 VINN sb BN5 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as the nmos
xmdnn5 BN5 sb BN5 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy
xmdpn5 BN5 sd BN5 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy
xmnn6 VINN gn BN6 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 2 units
xmpn6 VINN sb BN6 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as the nmos
xmdnn6 BN6 sb BN6 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ half-size dummy
xmdpn6 BN6 sd BN6 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ half-size dummy
xmnn7 VINN gn BN7 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 4 units
xmpn7 VINN sb BN7 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as the nmos
xmdnn7 BN7 sb BN7 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ half-size dummy
xmdpn7 BN7 sd BN7 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ half-size dummy
xmnn8 VINN gn BN8 VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ 8 units
xmpn8 VINN sb BN8 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ as the nmos
xmdnn8 BN8 sb BN8 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ half-size dummy
xmdpn8 BN8 sd BN8 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ half-size dummy
xmnn9 VINN gn BN9 VSS sg13_lv_nmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u $ 16 units
xmpn9 VINN sb BN9 VDD sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u $ as the nmos
xmdnn9 BN9 sb BN9 VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ half-size dummy
xmdpn9 BN9 sd BN9 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ half-size dummy
xmnn10 VINN gn BN10 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 1 unit
xmpn10 VINN sb BN10 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as the nmos
xmdnn10 BN10 sb BN10 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy
xmdpn10 BN10 sd BN10 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ half-size dummy

* reset phases: dummies close after the switches open
xmtap ta SAMPLE_TOP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ bootstrap switches and the phase buffer
xmtan ta SAMPLE_TOP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half the pmos
xmphp phase ta VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum logic
xmphn phase ta VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum logic
xmrbp rstb phase VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ four dummies, one gate after the bootstrap lets go
xmrbn rstb phase VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half the pmos

* reset bootstrap: the gates sit at VCMT + VDD while on, because VDD - VCMT alone leaves
* the reset gates near threshold at ss, 1.08 V and -40 C and a top plate settles for microseconds
xcbr btr bbr cap_cmim w=14u l=14u $ 0.3 pF, ten times the reset gates and their wire
xmbotr bbr ta VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the capacitor
xmchgr btr rst VDD btr sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the capacitor
xmonr rst pgr btr btr sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ lifts 5 um of gate in a few ns
xmpgor pgr rst btr btr sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only holds mon off
xmpgar pgr phase bbr VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ starts mon
xmpgbr pgr rst bbr VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeps mon on
xminr VCMT rst bbr VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts the capacitor onto VCMT
xmdsar rst VDD gmr VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ keeps mdsb below vdd
xmdsbr gmr ta VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges the gates

* reset gates: short channel for the highest threshold
xmrtopp TOPP rst VCMT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bootstrapped, settles 5 pF in tens of ns; wider leaks more below VSS
xmrdtopp TOPP rstb TOPP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-size dummy
xmrtopn TOPN rst VCMT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bootstrapped, settles 5 pF in tens of ns; wider leaks more below VSS
xmrdtopn TOPN rstb TOPN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half-size dummy
xmrxp XP rst VCMT VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ settles 5 pF well inside the reset
xmrdxp XP rstb XP VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half-size dummy
xmrxn XN rst VCMT VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ settles 5 pF well inside the reset
xmrdxn XN rstb XN VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half-size dummy

* wire loads
xwinp VINP VSS cparasitic c=20f
xwgp gp VSS cparasitic c=8f
xwinn VINN VSS cparasitic c=20f
xwgn gn VSS cparasitic c=8f
xwsb sb VSS cparasitic c=15f
xwsd sd VSS cparasitic c=10f
xwrst rst VSS cparasitic c=10f
xwta ta VSS cparasitic c=5f
xwbtr btr VSS cparasitic c=5f
.ends sampler
