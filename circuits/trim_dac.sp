* Binary-weighted trim sinks with the threshold leg
.subckt trim_dac D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH OUTP OUTN IDAC EN VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reference
* 40 unit fingers at IDAC = 0.5 uA give a 12.5 nA unit, so the step is 0.75 mV on 30 kOhm.
* The upper diode biases the cascodes, which hold every sink drain at the reference VGS, because
* DIBL moved the unit 25 % between 0.25 and 0.8 V of VDS even at L = 8 um.
XMCAS IDAC IDAC DREF VSS sg13_lv_nmos w=20u l=1u ng=40
XMREF DREF DREF VSS VSS sg13_lv_nmos w=20u l=8u ng=40
* power-down clamps
XMOFFC IDAC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFR DREF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 1 pF holds the cascode gates against the switch edges
XCCAS IDAC VSS cap_cmim w=25.8u l=25.8u

* switch drive
* Full-swing inverters from VDD. The IDAC rail sat below the pMOS threshold and took microseconds
* to raise a switch gate. Minimum devices, they draw leakage only between edges.
XMA0P D0B D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA0N D0B D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB0P GP0 D0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB0N GP0 D0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC0P GN0 D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC0N GN0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA1P D1B D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA1N D1B D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1P GP1 D1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB1N GP1 D1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1P GN1 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC1N GN1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA2P D2B D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA2N D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2P GP2 D2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB2N GP2 D2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2P GN2 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC2N GN2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA3P D3B D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA3N D3B D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3P GP3 D3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB3N GP3 D3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC3P GN3 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC3N GN3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA4P D4B D4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA4N D4B D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4P GP4 D4B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB4N GP4 D4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC4P GN4 D4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC4N GN4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA5P D5B D5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA5N D5B D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB5P GP5 D5B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB5N GP5 D5B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC5P GN5 D5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC5N GN5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA6P D6B D6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA6N D6B D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB6P GP6 D6B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB6N GP6 D6B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC6P GN6 D6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC6N GN6 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMASP SEARCHB SEARCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMASN SEARCHB SEARCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBSP GS SEARCHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBSN GS SEARCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCSP GSD SEARCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCSN GSD SEARCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMATP TH_ENB TH_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMATN TH_ENB TH_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBTP GT TH_ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBTN GT TH_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCTP GTD TH_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCTN GTD TH_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* code sinks
* 0.5/8 um unit fingers, one instance a bit so each bit draws its own mismatch
XMS0 S0 DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMS1 S1 DREF VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XMS2 S2 DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=4
XMS3 S3 DREF VSS VSS sg13_lv_nmos w=4u l=8u ng=8
XMS4 S4 DREF VSS VSS sg13_lv_nmos w=8u l=8u ng=16
XMS5 S5 DREF VSS VSS sg13_lv_nmos w=16u l=8u ng=32
XMS6 S6 DREF VSS VSS sg13_lv_nmos w=32u l=8u ng=64

* cascodes
* Gates on IDAC at the density of the reference cascode, so every sink drain sits at the
* reference diode's VDS whatever the switches do
XMK0 C0 IDAC S0 VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMK1 C1 IDAC S1 VSS sg13_lv_nmos w=1u l=1u ng=2
XMK2 C2 IDAC S2 VSS sg13_lv_nmos w=2u l=1u ng=4
XMK3 C3 IDAC S3 VSS sg13_lv_nmos w=4u l=1u ng=8
XMK4 C4 IDAC S4 VSS sg13_lv_nmos w=8u l=1u ng=16
XMK5 C5 IDAC S5 VSS sg13_lv_nmos w=16u l=1u ng=32
XMK6 C6 IDAC S6 VSS sg13_lv_nmos w=32u l=1u ng=64

* steering switches
* Short devices, 0.5 um wide a unit, leave the cascode drains near 0.6 V at the low supply end.
* A bit's current only changes side, so its sink and cascode never see an edge.
XMP0 OUTP GP0 C0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN0 OUTN GN0 C0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 OUTP GP1 C1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMN1 OUTN GN1 C1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMP2 OUTP GP2 C2 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMN2 OUTN GN2 C2 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMP3 OUTP GP3 C3 VSS sg13_lv_nmos w=4u l=0.13u ng=8
XMN3 OUTN GN3 C3 VSS sg13_lv_nmos w=4u l=0.13u ng=8
XMP4 OUTP GP4 C4 VSS sg13_lv_nmos w=8u l=0.13u ng=16
XMN4 OUTN GN4 C4 VSS sg13_lv_nmos w=8u l=0.13u ng=16
XMP5 OUTP GP5 C5 VSS sg13_lv_nmos w=16u l=0.13u ng=32
XMN5 OUTN GN5 C5 VSS sg13_lv_nmos w=16u l=0.13u ng=32
XMP6 OUTP GP6 C6 VSS sg13_lv_nmos w=32u l=0.13u ng=64
XMN6 OUTN GN6 C6 VSS sg13_lv_nmos w=32u l=0.13u ng=64

* fixed unit on OUTN
* the switch is held on so the unit sees the same cascode drain as the others
XMSF SF DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMKF CF IDAC SF VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMNF OUTN VDD CF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* search unit
* runs into VDD while SEARCH is low, like the threshold leg
XMSS SS DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMKS CS IDAC SS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMNS OUTN GS CS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDS VDD GSD CS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* threshold leg
* 53 units, 0.66 uA, for 19.9 mV on RL. While TH_EN is low the leg runs into VDD instead of
* stopping. A leg that stopped and restarted at DONE was still 5.4 mV short 500 ns later.
XMST ST DREF VSS VSS sg13_lv_nmos w=26.5u l=8u ng=53
XMKT CT IDAC ST VSS sg13_lv_nmos w=26.5u l=1u ng=53
XMNT OUTN GT CT VSS sg13_lv_nmos w=26.5u l=0.13u ng=53
XMDT VDD GTD CT VSS sg13_lv_nmos w=26.5u l=0.13u ng=53

* estimated wire load
CWIDAC IDAC VSS 5f
CWDREF DREF VSS 5f
CWOUTP OUTP VSS 3f
CWOUTN OUTN VSS 3f
.ends trim_dac
