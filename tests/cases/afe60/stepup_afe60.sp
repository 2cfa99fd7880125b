* 60 GHz front end with a step-up network, for reading its RF path
.subckt diecal_afe60 RFIN VREF CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF
+ D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH EN CMP BIAS_OK VDD VSS
Xlin RFIN A_IN coil l=70p
Xatten A_IN A_OUT SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF VSS atten60
Xlout A_OUT MID coil l=105p
XCstep MID VSS cap_cmim w=5u l=5u
Xlstep MID TERM coil l=300p
XRterm TERM VSS VSS rppd w=2u l=4u b=0
Xdet TERM OUTP OUTN IDET EN VDD VSS detector
Xdac D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH OUTP OUTN IDAC EN VDD VSS trim_dac
.ends diecal_afe60
