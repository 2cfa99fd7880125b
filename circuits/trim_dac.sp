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
* Full-swing gates from VDD. The IDAC rail sat below the pMOS threshold and took microseconds
* to raise a switch gate. Each final gate is a NOR with ENB, so every steering and dump switch
* opens in power-down. Left on, they carried 0.31 uA of leakage through each load at ff and 85 C.
* The stacked pMOS are twice as wide to keep the rising edge of the largest switch gate.
XMA0P D0B D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA0N D0B D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB0P1 NB0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB0P2 GP0 D0B NB0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB0N1 GP0 D0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB0N2 GP0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC0P1 NC0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC0P2 GN0 D0 NC0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC0N1 GN0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC0N2 GN0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA1P D1B D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA1N D1B D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1P1 NB1 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB1P2 GP1 D1B NB1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB1N1 GP1 D1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1N2 GP1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1P1 NC1 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC1P2 GN1 D1 NC1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC1N1 GN1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1N2 GN1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA2P D2B D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA2N D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2P1 NB2 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB2P2 GP2 D2B NB2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB2N1 GP2 D2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2N2 GP2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2P1 NC2 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC2P2 GN2 D2 NC2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC2N1 GN2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC2N2 GN2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA3P D3B D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA3N D3B D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3P1 NB3 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB3P2 GP3 D3B NB3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB3N1 GP3 D3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3N2 GP3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC3P1 NC3 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC3P2 GN3 D3 NC3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC3N1 GN3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC3N2 GN3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA4P D4B D4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA4N D4B D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4P1 NB4 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB4P2 GP4 D4B NB4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB4N1 GP4 D4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4N2 GP4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC4P1 NC4 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC4P2 GN4 D4 NC4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC4N1 GN4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC4N2 GN4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA5P D5B D5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA5N D5B D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB5P1 NB5 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB5P2 GP5 D5B NB5 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB5N1 GP5 D5B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB5N2 GP5 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC5P1 NC5 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC5P2 GN5 D5 NC5 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC5N1 GN5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC5N2 GN5 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA6P D6B D6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA6N D6B D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB6P1 NB6 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB6P2 GP6 D6B NB6 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB6N1 GP6 D6B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB6N2 GP6 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC6P1 NC6 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC6P2 GN6 D6 NC6 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMC6N1 GN6 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC6N2 GN6 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMASP SEARCHB SEARCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMASN SEARCHB SEARCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBSP1 NBS ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBSP2 GS SEARCHB NBS VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBSN1 GS SEARCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBSN2 GS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCSP1 NCS ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCSP2 GSD SEARCH NCS VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCSN1 GSD SEARCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCSN2 GSD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMATP TH_ENB TH_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMATN TH_ENB TH_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBTP1 NBT ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBTP2 GT TH_ENB NBT VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBTN1 GT TH_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBTN2 GT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCTP1 NCT ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCTP2 GTD TH_EN NCT VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCTN1 GTD TH_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCTN2 GTD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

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
* the switch is on whenever EN is, so the unit sees the same cascode drain as the others
XMSF SF DREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMKF CF IDAC SF VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMNF OUTN EN CF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
