* Diecal 57 to 64 GHz analog front end: RF path, detector pair, trim DAC, comparator and the two bias blocks
.subckt diecal_afe60 RFIN VREF CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF
+ D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH EN CMP BIAS_OK VDD VSS

* matching coils, lumped, outside the drawn core
* The coil cell has Q 15 at 24 GHz, so a series resistor brings each coil to Q 15 at 60 GHz.
Xlin RFIN LIN_R coil l=70p
Rlin LIN_R A_IN 1.06
Xlout A_OUT LOUT_R coil l=105p
Rlout LOUT_R TERM 1.58

* attenuator
Xatten A_IN A_OUT SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF VSS atten60

* termination, a plain 50 Ohm load for now: no step-up to the detector gate yet
XRterm TERM VSS VSS rppd w=8u l=1.27u b=0

* detector and replica
Xdet TERM OUTP OUTN IDET EN VDD VSS detector

* offset trim and threshold
Xdac D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH OUTP OUTN IDAC EN VDD VSS trim_dac

* comparator, INP on the replica side
Xcmp OUTN OUTP CMP_CLK CMP VDD VSS comparator

* reference currents
Xbias VREF EN IREF IDAC REF_OK VDD VSS bias

* detector bias, rising with temperature, and the ready flag that waits for its core
Xdbias IREF REF_OK EN IDET BIAS_OK VDD VSS detector_bias

* estimated wire loads
Cw_outp OUTP VSS 5f
Cw_outn OUTN VSS 5f
Cw_idet IDET VSS 3f
Cw_idac IDAC VSS 3f
Cw_iref IREF VSS 3f
.ends diecal_afe60
