* Reference current loop, current mirrors and bias-ready flag
.subckt bias VREF EN IDET IDAC BIAS_OK VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail reference
* 2 MOhm off VDD gives about 0.45 uA whenever EN is high, so the loop needs no start-up circuit
XMTS NT1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRT NT1 NT VSS rppd w=0.5u l=3892u b=0
XMNT NT NT VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMNTOFF NT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* loop amplifier
* 8 um2 input devices keep the amplifier offset near 1 mV, 0.2 % of IREF
XMOT TL NT VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMOA DA VR TL VSS sg13_lv_nmos w=4u l=2u ng=1
XMOB PG VREF TL VSS sg13_lv_nmos w=4u l=2u ng=1
XMOLA DA DA VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOLB PG DA VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* compensation
* The dominant pole sits on the mirror gates. The series resistor adds a zero near 13 MHz that
* cancels part of the RREF node pole. Sized for 65 degrees at ff_cold, where the loop is fastest.
XCC PGC VDD cap_cmim w=40u l=40u
XRZ PG PGC VSS rppd w=0.5u l=9.5u b=0
* power-down clamp, turns every mirror off
XMPGOFF PG EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* reference current
* 2/4 um fingers, 0.5 uA a finger, long enough for 1 % mirror accuracy over the output levels
XMP0 VR PG VDD VDD sg13_lv_pmos w=8u l=4u ng=4
* 300 kOhm sets IREF = VREF/RREF = 2 uA
XRREF VR VSS VSS rppd w=0.5u l=583.6u b=0

* mirrored outputs
XMPDET IDET PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2
XMPDAC IDAC PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* current check
* A 0.5 uA copy into 2.4 MOhm crosses VREF at half the nominal current
XMPOK VI PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XROK VI VSS VSS rppd w=0.5u l=4670u b=0

* supply divider
* VDIV crosses VREF at VDD = 1.0 V
XMDS ND1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRDA ND1 VDIV VSS rppd w=0.5u l=1868u b=0
XRDB VDIV VSS VSS rppd w=0.5u l=2802u b=0

* current comparator
* CA goes low when VI is above VREF
XMCAT TA NT VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMCA1 CA1 VREF TA VSS sg13_lv_nmos w=2u l=1u ng=1
XMCA2 CA VI TA VSS sg13_lv_nmos w=2u l=1u ng=1
XMCAL1 CA1 CA1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCAL2 CA CA1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCAP OKA CA VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMCAN OKA NT VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
* power-down levels
* With the tail off, CA and OKA floated after a supply ramp to near the ready gate's threshold,
* and BIAS_OK pulsed high at enable. CA is held high so that the pull-down on OKA carries no current.
XMCAOFF CA EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum size, it only holds the node while the tail is off
XMOKAOFF OKA ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size, it only holds the node while the tail is off

* supply comparator
XMCBT TB NT VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMCB1 CB1 VREF TB VSS sg13_lv_nmos w=2u l=1u ng=1
XMCB2 CB VDIV TB VSS sg13_lv_nmos w=2u l=1u ng=1
XMCBL1 CB1 CB1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCBL2 CB CB1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCBP OKB CB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMCBN OKB NT VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
* power-down levels, as for the current comparator
XMCBOFF CB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum size, it only holds the node while the tail is off
XMOKBOFF OKB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size, it only holds the node while the tail is off

* ready gate
* BIAS_OK = EN and OKA and OKB, so the flag is low in power-down whatever the comparators do
XMGP1 NOK OKA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGP2 NOK OKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGP3 NOK EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGN1 NOK OKA G1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN2 G1 OKB G2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN3 G2 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP BIAS_OK NOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON BIAS_OK NOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire load
CWVR VR VSS 2f
CWPG PG VSS 5f
CWIDET IDET VSS 3f
CWIDAC IDAC VSS 3f
CWVI VI VSS 1f
CWVDIV VDIV VSS 1f
CWOK BIAS_OK VSS 2f
.ends bias
