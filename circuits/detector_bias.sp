* Detector bias current rising with temperature, from a PTAT core squared against IREF
.subckt detector_bias IREF REF_OK EN IDET BIAS_OK VDD VSS

* enable inverter and footer
* The long NMOS here have a low threshold and leaked 120 nA at VGS = 0 at ff and 85 C, so their
* sources return through a footer that opens in power-down. The footer drops about 5 mV, common
* to every source, which the pairs below don't see. In power-down FT and every NMOS gate are
* pulled to VDD, which leaves no voltage across the stacks. With those gates held low instead,
* the nodes between the stacks floated and the channel's operating point failed at ss_cold.
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFT FT EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFTUP FT EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* PTAT core
* IP = UT ln(8)/R1, about 0.11 uA at 27 C, eight fingers against one. The stacked diode XMK1
* biases the cascode XMK2, and XMK2 is five times wider so that it holds XMN2's VDS at XMN1's.
* Without it the pair's drain-voltage shift (39 % over 0.6 V at L = 4 um) added 17 mV to the PTAT
* voltage, and at 85 C XMN2 fell into triode.
XMN1 NG NG FT VSS sg13_lv_nmos w=16u l=4u ng=1 ; 16 x 4 um for 0.5 mV of offset in the PTAT voltage
XMK1 NGK NGK NG VSS sg13_lv_nmos w=8u l=4u ng=1
XMN2 N2D NG NS VSS sg13_lv_nmos w=128u l=4u ng=8
XMK2 NC NGK N2D VSS sg13_lv_nmos w=40u l=4u ng=5
XR1 NS FT VSS rppd w=0.5u l=1016u b=0
* long PMOS mirrors, for less mismatch than in weak inversion at the same area
XMP1 NC NC VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMP2 NGK NC VDD VDD sg13_lv_pmos w=2u l=8u ng=1
* power-down clamps
XMNGOFF NGK EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNCOFF NC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* start-up
* SN starts low from CS or the power-down clamp and lets the injector lift NGK. The core's own
* copy then pulls SN to VDD, which turns the injector off, so nothing flows once started.
XMSE NI ENB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMSI NGK SN NI VDD sg13_lv_pmos w=0.3u l=4u ng=1 ; weak, a few uA, so the kick at EN stays gentle
XMSA SN NC VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XCS SN VSS cap_cmim w=5u l=5u
XMSNOFF SN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* squaring loop
* Pairs sharing a gate obey I1/I2 = (S1/S2) exp((VS2 - VS1)/UT) in weak inversion with a common
* bulk, so the loop gives IOUT = IP^2/IREF exp(-IREF R2/UT) whatever n and VT are.
* XMA carries IREF, XMB and XMD carry IP, XMC the output. X sits about 50 mV up.
XMA IREF IREF GS VSS sg13_lv_nmos w=30u l=2u ng=6 ; IC near 0.1 at 1 uA, its VDS still 110 mV at 85 C
XMB Y IREF X VSS sg13_lv_nmos w=5u l=2u ng=1
XMD H H FT VSS sg13_lv_nmos w=16u l=4u ng=1
XMC CD H X VSS sg13_lv_nmos w=160u l=4u ng=10
* stacked diode and cascode, as in the core, holding XMC's drain near H + X
* At 85 C H is only 46 mV, so XMC and XMD both work near triode, at the same VDS.
XMKD HK HK H VSS sg13_lv_nmos w=16u l=4u ng=1
XMKC PO HK CD VSS sg13_lv_nmos w=96u l=4u ng=6
* XMX closes the loop on X, which settles near IREF R2
XMX X Y FT VSS sg13_lv_nmos w=2u l=1u ng=1 ; puts Y near IREF - R2 IREF + X, so XMB's VDS matches XMA's
XCY Y VSS cap_cmim w=10u l=10u ; 0.15 pF, dominant pole of the X loop
XMP3 Y NC VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMP4 HK NC VDD VDD sg13_lv_pmos w=2u l=8u ng=1
* power-down clamps
XMYOFF Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHOFF HK EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIOFF IREF EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* temperature knob
* IREF R2 = 36 mV at 27 C adds exp(-1.4 T0/T), about T^1.3, to the T^1.9 of the square.
* R2 is all rppd, which gives m near 3.1, where the model's trip at tt comes closest to its 27 C
* value at both -40 and 85 C. An rsil share of R2 takes m back, because rsil rises 3100 ppm/K
* against rppd's 170. With R2 held at 35.2 kOhm, m falls by 0.11 for each 0.1 of share.
XR2 GS FT VSS rppd w=0.5u l=68.7u b=0

* output mirror
* five fingers against one, 1 uA into the detector's IDET at 27 C
* 0.2 uA in the diode keeps the PO node's time constant near 0.3 us. At 0.1 uA with ten fingers
* the output took 7 us to settle to 0.5 % at ss_cold.
XMPO1 PO PO VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMPO2 IDET PO VDD VDD sg13_lv_pmos w=10u l=8u ng=5
* While IREF is still rising after EN the squaring loop runs at its limit, and the detector sees
* up to five times its current for a few microseconds. Holding PO off until REF_OK avoided that,
* but the channel's operating point with EN high then failed at ss_cold, so only EN holds it.
XMPOOFF PO EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* core started
* A copy of the output stage sources into Z against IREF/25. The threshold device carries 25
* times R2 in its source, all rppd, so both sides see nearly the same exp(-IREF R2/UT) and
* STARTED rises near a fifth of the 27 C current (0.18 to 0.22 uA at tt from -40 to 85 C).
XMSO Z PO VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMTH Z IREF TS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XRTH TS FT VSS rppd w=0.5u l=1740u b=0
* Z is held at VDD in power-down, as IREF and TS are, so that XMTH sees no gate voltage (its
* gate tunnelling drew 5 nA with Z low). STARTED is then high while EN is low, and REF_OK, low
* for microseconds after EN, keeps BIAS_OK low until Z has fallen.
XMZOFF Z EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMZP ZB Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMZN ZB Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSTP STARTED ZB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSTN STARTED ZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ready gate
* BIAS_OK = REF_OK and STARTED, REF_OK being the reference and supply checks of bias
XMGP1 NOK REF_OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGP2 NOK STARTED VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGN1 NOK REF_OK G1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN2 G1 STARTED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP BIAS_OK NOK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMON BIAS_OK NOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire load
CWIDET IDET VSS 3f
CWZ Z VSS 1f
CWOK BIAS_OK VSS 2f
.ends detector_bias
