* Diecal 57 to 64 GHz analog front end: RF path, detector pair, trim DAC, comparator and the two bias blocks
.subckt diecal_afe60 RFIN VREF CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF
+ D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH EN CMP BIAS_OK VDD VSS

* input coil, lumped, outside the drawn core
* The coil cell has Q 15 at 24 GHz, so a series resistor brings each coil here to Q 15 at 60 GHz.
Xlin RFIN LIN_R coil l=70p
Rlin LIN_R A_IN 1.06

* attenuator
Xatten A_IN A_OUT SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF VSS atten60

* step-up to the termination, a high-pass L-C-L section
* The attenuator's output looks like 51 Ohm with 88 fF across it, and the detector's input like
* 850 Ohm with 92 fF across it. A series coil would sit at about 5 Ohm between those capacitances
* and lose a quarter of the power at Q 15, so both ends are tuned by shunt coils and a series
* capacitor does the step-up (6.1 dB from A_OUT to TERM at 60 GHz, tt).
Xlaout A_OUT LAOUT_R coil l=76p ; resonates the attenuator's output capacitance
Rlaout LAOUT_R VSS 1.15 ; Q 15 at 60 GHz
XCstep A_OUT TERM cap_cmim w=4.57u l=4.57u ; 32 fF
Xlterm TERM LTERM_R coil l=60p ; tunes out the detector's 92 fF and the step-up's own share
Rlterm LTERM_R VSS 0.90 ; Q 15 at 60 GHz

* termination
* 194 Ohm at TERM (tt): this 1 kOhm in parallel with the shunt coil's 340 Ohm of loss and the
* detector's input. The coil's share can't be smaller, because the coil must carry the detector
* gate's reactive current.
XRterm TERM VSS VSS rppd w=1u l=3.62u b=0 ; 1.0 kOhm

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
