* behavioural stand-ins for the comparator benches' measurement tests
* a latch with a known offset, memory and delay; test_offset, test_memory,
* test_delay and test_transparent are set by the test

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {1.5e-3 * w * l}
.ends cap_cmim

.subckt bias VDDB VSS VREF VCMT PBIAS PCASC NBIAS NCASC
vcm VCMT VSS 0.35
.ends bias

.subckt preamp TOPP TOPN OUTP OUTN EQUALIZE PBIAS PCASC NBIAS NCASC VDD VSS
ep OUTP VSS TOPP VSS 1
en OUTN VSS TOPN VSS 1
.ends preamp

.subckt latch OUTP OUTN LATCH_SET DECISION EQUALIZE VDD VSS
requalize EQUALIZE VSS 1meg
* the threshold moves toward the held decision by test_memory
bcompare compare VSS v = v(OUTP) - v(OUTN) - test_offset + test_memory * (2 * v(held) - 1)
acompare [compare] [compare_d] sense
.model sense adc_bridge(in_low=-1e-7 in_high=1e-7 rise_delay=0.01n fall_delay=0.01n)
aclock [LATCH_SET] [clock_d] clock
.model clock adc_bridge(in_low=0.6 in_high=0.6 rise_delay=0.01n fall_delay=0.01n)
aflop compare_d clock_d null null q q_b flop
.model flop d_dff(clk_delay={test_delay} set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.01n fall_delay=0.01n)
aout [q] [held] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=0.2n t_fall=0.2n)
* a transparent latch follows the set phase and drops DECISION at every reset edge
bdecision DECISION VSS v = v(VDD) * v(held) * (1 - test_transparent + test_transparent * v(LATCH_SET) / v(VDD))
.ends latch
