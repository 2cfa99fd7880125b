* Behavioural stand-in for the front end, for testing the benches' search code only
* The square-law path trips at -15 dBm available power with the threshold leg on.
.param toy_offset=0 toy_step=0.75m toy_alpha=3.1623 toy_threshold=20m toy_ramp=0

.subckt sg13g2_inv_1 Y A VDD VSS
B1 Y VSS v = v(VDD,VSS) * (v(A,VSS) < 0.5*v(VDD,VSS) ? 1 : 0)
.ends

* latch nodes as the comparator names them, XA falling on an alarm
.subckt toy_comparator INP INN CLK Q VDD VSS
BQ Q VSS v = v(VDD) * ((v(CLK) > 0.6) && (v(INN) < v(INP)) ? 1 : 0)
BXA XA VSS v = v(VDD) * ((v(CLK) > 0.6) && (v(INN) < v(INP)) ? 0 : 1)
BXB XB VSS v = v(VDD) * ((v(CLK) > 0.6) && (v(INN) >= v(INP)) ? 0 : 1)
.ends

.subckt diecal_afe RFIN VREF CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF
+ D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH EN CMP BIAS_OK VDD VSS
Bcode CODE VSS v = (v(D0)>0.6) + 2*(v(D1)>0.6) + 4*(v(D2)>0.6) + 8*(v(D3)>0.6)
+ + 16*(v(D4)>0.6) + 32*(v(D5)>0.6) + 64*(v(D6)>0.6)
Bstate STATE VSS v = (v(ATT0)>0.6) + 2*(v(ATT1)>0.6) + 4*(v(ATT2)>0.6) + 8*(v(ATT3)>0.6)
Bsquare SQUARE VSS v = toy_alpha * v(RFIN)^2 * 10^(-v(STATE)/10)
Rfilter SQUARE SQUARE_FILTERED 1k
Cfilter SQUARE_FILTERED VSS 1p
Bdiff DIFF VSS v = toy_offset - (v(CODE) - 64)*toy_step + (v(SEARCH)>0.6)*toy_step/2
Boutp OUTP_SOURCE VSS v = 1.1 + v(DIFF)/2 - v(SQUARE_FILTERED) - toy_ramp*time
Boutn OUTN_SOURCE VSS v = 1.1 - v(DIFF)/2 - (v(TH_EN)>0.6)*toy_threshold
* 1 kOhm behind each output, so that a bench's forcing sink of I pulls it down by I times 1 kOhm
Routp OUTP_SOURCE OUTP 1k
Routn OUTN_SOURCE OUTN 1k
Xcmp OUTN OUTP CMP_CLK CMP VDD VSS toy_comparator
Rok BIAS_OK VDD 1k
.ends
