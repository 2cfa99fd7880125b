* Binary-weighted trim sinks with the threshold leg
.subckt trim_dac D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH OUTP OUTN IDAC EN VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reference
* 40 unit fingers at IDAC = 0.5 uA give a 12.5 nA unit, so the step is 0.75 mV on 30 kOhm.
* The upper diode sets IDAC at the switch gate level. Switches on that level hold every sink drain
* at the reference VGS, because DIBL moved the unit 25 % between 0.25 and 0.8 V of VDS even at L = 8 um.
XMCAS IDAC IDAC DREF VSS sg13_lv_nmos w=20u l=1u ng=40
XMREF DREF DREF VSS VSS sg13_lv_nmos w=20u l=8u ng=40

* switch rail
* The drives charge up to 250 fF of switch gate at every code change. Taken from IDAC, that
* charge pulled DREF down by 6 mV, and the output was still 2 mV off 500 ns later. A follower
* from VDD supplies it instead, at the IDAC level.
* 2 um long with its copy XMLG, so its 0.8 V of VDS lifts the rail only 11 mV at tt
XMFOL VDD VG RAIL VSS sg13_lv_nmos w=20u l=2u ng=40
XMSFOL RAIL DREF VSS VSS sg13_lv_nmos w=20u l=8u ng=40
* 1 pF holds the rail through the switching edge
XCCAS RAIL VSS cap_cmim w=25.8u l=25.8u

* follower gate
* A quarter-size copy of the reference stack at the unit density, with one more diode on top,
* puts VG one follower VGS above the IDAC level. Stacking that diode on IDAC itself left the bias
* mirror too little headroom at ss_cold, and the step fell 4 %.
* the cascode holds this sink's drain at the units' level, clear of DIBL
XMSB SB DREF VSS VSS sg13_lv_nmos w=5u l=8u ng=10
XMSBC PB IDAC SB VSS sg13_lv_nmos w=5u l=1u ng=10
XMPB PB PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMPG VG PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMLG VG VG VC VSS sg13_lv_nmos w=5u l=2u ng=10
XMCG VC VC VR VSS sg13_lv_nmos w=5u l=1u ng=10
XMRG VR VR VSS VSS sg13_lv_nmos w=5u l=8u ng=10

* power-down clamps
XMOFFC IDAC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFR DREF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFG VG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFD RAIL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* switch drive
* The second stage passes the rail through an nmos. A pmos from a rail this low sat in weak
* inversion and took microseconds to charge the bit 6 switch gates. The pass devices of bits 5
* and 6 are wider, so the new switch is on before the old one is off. Otherwise their sink
* drains collapsed and took over 1 us to recover at ss_cold.
XMA0P D0B D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA0N D0B D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB0U GP0 D0 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB0N GP0 D0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC0U GN0 D0B RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC0N GN0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA1P D1B D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA1N D1B D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1U GP1 D1 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1N GP1 D1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1U GN1 D1B RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1N GN1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA2P D2B D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA2N D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2U GP2 D2 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2N GP2 D2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2U GN2 D2B RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2N GN2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA3P D3B D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA3N D3B D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3U GP3 D3 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3N GP3 D3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC3U GN3 D3B RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC3N GN3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA4P D4B D4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA4N D4B D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4U GP4 D4 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4N GP4 D4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC4U GN4 D4B RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC4N GN4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA5P D5B D5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA5N D5B D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB5U GP5 D5 RAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB5N GP5 D5B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC5U GN5 D5B RAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMC5N GN5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA6P D6B D6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA6N D6B D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB6U GP6 D6 RAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMB6N GP6 D6B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC6U GN6 D6B RAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMC6N GN6 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMASP SEARCHB SEARCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMASN SEARCHB SEARCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBSU GS SEARCH RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBSN GS SEARCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMATP TH_ENB TH_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMATN TH_ENB TH_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBTU GT TH_EN RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBTN GT TH_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* code sinks
* 0.5/8 um unit fingers, one instance a bit so each bit draws its own mismatch
XMS0 S0 DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMS1 S1 DREF VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XMS2 S2 DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=4
XMS3 S3 DREF VSS VSS sg13_lv_nmos w=4u l=8u ng=8
XMS4 S4 DREF VSS VSS sg13_lv_nmos w=8u l=8u ng=16
XMS5 S5 DREF VSS VSS sg13_lv_nmos w=16u l=8u ng=32
XMS6 S6 DREF VSS VSS sg13_lv_nmos w=32u l=8u ng=64

* steering switches
* one 0.5/1 um finger a unit, the current density of the reference cascode
XMP0 OUTP GP0 S0 VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMN0 OUTN GN0 S0 VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMP1 OUTP GP1 S1 VSS sg13_lv_nmos w=1u l=1u ng=2
XMN1 OUTN GN1 S1 VSS sg13_lv_nmos w=1u l=1u ng=2
XMP2 OUTP GP2 S2 VSS sg13_lv_nmos w=2u l=1u ng=4
XMN2 OUTN GN2 S2 VSS sg13_lv_nmos w=2u l=1u ng=4
XMP3 OUTP GP3 S3 VSS sg13_lv_nmos w=4u l=1u ng=8
XMN3 OUTN GN3 S3 VSS sg13_lv_nmos w=4u l=1u ng=8
XMP4 OUTP GP4 S4 VSS sg13_lv_nmos w=8u l=1u ng=16
XMN4 OUTN GN4 S4 VSS sg13_lv_nmos w=8u l=1u ng=16
XMP5 OUTP GP5 S5 VSS sg13_lv_nmos w=16u l=1u ng=32
XMN5 OUTN GN5 S5 VSS sg13_lv_nmos w=16u l=1u ng=32
XMP6 OUTP GP6 S6 VSS sg13_lv_nmos w=32u l=1u ng=64
XMN6 OUTN GN6 S6 VSS sg13_lv_nmos w=32u l=1u ng=64

* fixed unit on OUTN
XMSF SF DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMNF OUTN IDAC SF VSS sg13_lv_nmos w=0.5u l=1u ng=1

* search unit
XMSS SS DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMNS OUTN GS SS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* threshold leg
* 53 units, 0.66 uA, for 19.9 mV on RL
XMST ST DREF VSS VSS sg13_lv_nmos w=26.5u l=8u ng=53
XMNT OUTN GT ST VSS sg13_lv_nmos w=26.5u l=1u ng=53

* estimated wire load
CWIDAC IDAC VSS 5f
CWRAIL RAIL VSS 5f
CWVG VG VSS 2f
CWPB PB VSS 2f
CWSB SB VSS 1f
CWDREF DREF VSS 5f
CWOUTP OUTP VSS 3f
CWOUTN OUTN VSS 3f
.ends trim_dac
