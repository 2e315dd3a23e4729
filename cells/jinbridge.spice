.subckt jinbridge VINP VINN VREF VDD VDDB VSS SAMPLE SAMPLE_TOP LATCH_SET
+ DAC_P0 DAC_P1 DAC_P2 DAC_P3 DAC_P4 DAC_P5 DAC_P6 DAC_P7 DAC_P8 DAC_P9 DAC_P10 DAC_P11 DAC_P12 DAC_P13
+ DAC_N0 DAC_N1 DAC_N2 DAC_N3 DAC_N4 DAC_N5 DAC_N6 DAC_N7 DAC_N8 DAC_N9 DAC_N10 DAC_N11 DAC_N12 DAC_N13
+ TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMN0 TRIMN1 TRIMN2 TRIMN3 DECISION

xsampler VINP VINN BP5 BP6 BP7 BP8 BP9 BP10 BN5 BN6 BN7 BN8 BN9 BN10 TOPP TOPN XP XN VCMT SAMPLE SAMPLE_TOP VDD VSS sampler

xarray TOPP TOPN XP XN
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ TGP0 TGP1 TGP2 TGP3 TGN0 TGN1 TGN2 TGN3
+ TRP0 TRP1 TRP2 TRP3 TRN0 TRN1 TRN2 TRN3 VCMT VSS dac_array

xdrivers VREF
+ DAC_P0 DAC_P1 DAC_P2 DAC_P3 DAC_P4 DAC_P5 DAC_P6 DAC_P7 DAC_P8 DAC_P9 DAC_P10 DAC_P11 DAC_P12 DAC_P13
+ DAC_N0 DAC_N1 DAC_N2 DAC_N3 DAC_N4 DAC_N5 DAC_N6 DAC_N7 DAC_N8 DAC_N9 DAC_N10 DAC_N11 DAC_N12 DAC_N13
+ TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMN0 TRIMN1 TRIMN2 TRIMN3 SAMPLE SAMPLE_TOP
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ TGP0 TGP1 TGP2 TGP3 TGN0 TGN1 TGN2 TGN3
+ TRP0 TRP1 TRP2 TRP3 TRN0 TRN1 TRN2 TRN3 VDD VSS dac_drivers

xpreamp TOPP TOPN OUTP OUTN EQUALIZE PBIAS PCASC NBIAS NCASC VDD VSS preamp
xlatch OUTP OUTN LATCH_SET DECISION EQUALIZE VDD VSS latch
xbias VDDB VSS VREF VCMT PBIAS PCASC NBIAS NCASC bias
.ends
