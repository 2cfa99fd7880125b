* Detector bias current rising with temperature, from a PTAT core squared against IREF
.subckt detector_bias IREF REF_OK EN IDET BIAS_OK VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PTAT core
* IP = UT ln(8)/R1 = 0.1 uA at 27 C. Eight 8/4 um fingers against one, IC near 0.1 in the single one.
* The stacked diode XMK1 cascodes XMN2 through XMK2, so both sit at nearly the same VDS.
* Without it the NMOS pair's drain-voltage shift (39 % over 0.6 V at L = 4 um) added 17 mV to the PTAT voltage.
XMN1 NG NG VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMK1 NGK NGK NG VSS sg13_lv_nmos w=8u l=4u ng=1
XMN2 N2D NG NS VSS sg13_lv_nmos w=64u l=4u ng=8
XMK2 NC NGK N2D VSS sg13_lv_nmos w=40u l=4u ng=5
XR1 NS VSS VSS rppd w=0.5u l=1066u b=0
XMP1 NC NC VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMP2 NGK NC VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* power-down clamps
XMNGOFF NGK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNCOFF NC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* start-up
* SN starts low from CS or the power-down clamp and lets the injector lift NG. The core's own
* copy then pulls SN to VDD, which turns the injector off, so nothing flows once started.
XMSE NI ENB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMSI NGK SN NI VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMSA SN NC VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XCS SN VSS cap_cmim w=5u l=5u
XMSNOFF SN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* squaring loop
* Pairs sharing a gate obey I1/I2 = (S1/S2) exp((VS2 - VS1)/UT) in weak inversion with a common
* bulk, so the loop gives IOUT = IP^2/IREF exp(-IREF R2/UT) whatever n and VT are.
* XMA carries IREF, XMB and XMD carry IP, XMC the output.
XMA IREF IREF GS VSS sg13_lv_nmos w=30u l=2u ng=6
XMB Y IREF X VSS sg13_lv_nmos w=5u l=2u ng=1
XMD H H VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMC CD H X VSS sg13_lv_nmos w=40u l=4u ng=5
* stacked diode and cascode, as in the core, holding XMC's drain near H + X
XMKD HK HK H VSS sg13_lv_nmos w=8u l=4u ng=1
XMKC PO HK CD VSS sg13_lv_nmos w=24u l=4u ng=3
* XMX closes the loop on X, which settles near IREF R2
XMX X Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XCY Y VSS cap_cmim w=14u l=14u ; 0.3 pF, dominant pole of the X loop
XMP3 Y NC VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMP4 HK NC VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* power-down clamps
XMYOFF Y ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHOFF HK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* temperature knob
* IREF R2 = 28.4 mV at 27 C adds exp(-1.1 T0/T), about T^1.1, on top of the T^1.95 of the square.
* The rsil share of R2 takes it back by 0.88 power per unit, since rsil rises 3100 ppm/K against
* rppd's 170. At a fixed 28.4 kOhm total m is about 3.05 - 0.97 share: 0.36 gives m = 2.7, 0.77 gives 2.3.
XR2P GS R2M VSS rppd w=0.5u l=44.5u b=0
XR2S R2M VSS VSS rsil w=0.5u l=927u b=0

* output mirror
* ten fingers against one, 1 uA into the detector's IDET
XMPO1 PO PO VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMPO2 IDET PO VDD VDD sg13_lv_pmos w=20u l=4u ng=10
XMPOOFF PO EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* core started
* A copy of the output stage sources into Z against IREF/25. The threshold device carries 25
* times XR2P and XR2S in its source, all rppd, so both sides see the same exp(-IREF R2/UT) and
* STARTED rises near a fifth of the 27 C current at every temperature.
XMSO Z PO VDD VDD sg13_lv_pmos w=4u l=4u ng=2
XMTH Z IREF TS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XRTH TS VSS VSS rppd w=0.5u l=1740u b=0
XMZOFF Z ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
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
XMOP BIAS_OK NOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON BIAS_OK NOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire load
CWIDET IDET VSS 3f
CWZ Z VSS 1f
CWOK BIAS_OK VSS 2f
.ends detector_bias
