* Dual-function 4-bit switching attenuator, after the switching T-attenuator of Millimeter-Wave
* Concurrent Dual-Band SiGe BiCMOS RFIC Phased-Array Transmitter and Components, Section 4.2.3
.subckt atten RFIN RFOUT SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF VSS

* Every switch terminal carries about 0.27 fF of junction per um of width, and the two coils
* absorb only about 130 fF, so no switch is wider than about 40 um. The on-resistance of the series
* switches and of the Pi shunt switches is therefore most of each arm. The T steps grow and the Pi
* steps shrink with it, by up to 0.9 dB for the 2 dB step between ff_cold and ss_hot, which partly
* cancels in the combined states. Sizes were fitted to all 16 steps at four corners on a linear
* model of the switches and then trimmed at tt in the atten_sp bench.
* Bodies are tied to VSS. On-resistances below are typical, for 660 Ohm um.

* T 2 dB
XMT2A RFIN GT2A T2M VSS sg13_lv_nmos w=28.56u l=0.13u ng=12 ; 23 Ohm series arm, opens RFIN in the off state
XRGT2A SER GT2A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT2B T2M GT2B N1 VSS sg13_lv_nmos w=28.56u l=0.13u ng=12 ; 23 Ohm series arm
XRGT2B SER GT2B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRT2P T2M T2C VSS rppd w=0.5u l=3.58u b=0 ; 2000 Ohm, shunt arm, trims the step
XMT2P T2C GT2P VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=2 ; 110 Ohm shunt switch
XRGT2P ATT1 GT2P VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT2R RFIN GT2R N1 VSS sg13_lv_nmos w=31.26u l=0.13u ng=12 ; 21 Ohm bypass
XRGT2R REF1 GT2R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* Pi 8 dB
XRP8A N1 P8CA VSS rppd w=8u l=0.60u b=0 ; 28 Ohm, shunt arm with the switch below
XMP8A P8CA GP8A VSS VSS sg13_lv_nmos w=4.1u l=0.13u ng=2 ; 160 Ohm, most of the shunt arm
XRGP8A ATT3 GP8A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP8B N2 P8CB VSS rppd w=8u l=0.60u b=0 ; 28 Ohm, shunt arm with the switch below
XMP8B P8CB GP8B VSS VSS sg13_lv_nmos w=4.1u l=0.13u ng=2 ; 160 Ohm, most of the shunt arm
XRGP8B ATT3 GP8B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMP8S N1 GP8S P8X VSS sg13_lv_nmos w=7.4u l=0.13u ng=2 ; 89 Ohm, most of the series arm
XRGP8S SER GP8S VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP8S P8X N2 VSS rppd w=8u l=0.82u b=0 ; 35 Ohm, rest of the series arm
XMP8R N1 GP8R N2 VSS sg13_lv_nmos w=30.36u l=0.13u ng=12 ; 22 Ohm bypass
XRGP8R REF3 GP8R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* Pi 4 dB
XRP4A N2 P4CA VSS rppd w=8u l=0.72u b=0 ; 32 Ohm, shunt arm with the switch below
XMP4A P4CA GP4A VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=2 ; 207 Ohm, most of the shunt arm
XRGP4A ATT2 GP4A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP4B N3 P4CB VSS rppd w=8u l=0.72u b=0 ; 32 Ohm, shunt arm with the switch below
XMP4B P4CB GP4B VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=2 ; 207 Ohm, most of the shunt arm
XRGP4B ATT2 GP4B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMP4S N2 GP4S P4X VSS sg13_lv_nmos w=14.28u l=0.13u ng=6 ; 46 Ohm, most of the series arm
XRGP4S SER GP4S VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP4S P4X N3 VSS rsil w=8u l=2.16u b=0 ; 3 Ohm, rest of the series arm
XMP4R N2 GP4R N3 VSS sg13_lv_nmos w=19.68u l=0.13u ng=8 ; 33 Ohm bypass
XRGP4R REF2 GP4R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* T 1 dB
XMT1A N3 GT1A T1M VSS sg13_lv_nmos w=41.36u l=0.13u ng=16 ; 16 Ohm series arm, opens the line in the off state
XRGT1A SER GT1A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT1B T1M GT1B RFOUT VSS sg13_lv_nmos w=41.36u l=0.13u ng=16 ; 16 Ohm series arm
XRGT1B SER GT1B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRT1P T1M T1C VSS rppd w=0.5u l=5.50u b=0 ; 3000 Ohm, shunt arm, trims the step
XMT1P T1C GT1P VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=2 ; 110 Ohm shunt switch
XRGT1P ATT0 GT1P VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT1R N3 GT1R RFOUT VSS sg13_lv_nmos w=18.28u l=0.13u ng=8 ; 36 Ohm bypass
XRGT1R REF0 GT1R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* isolation
XMOFF RFOUT GOFF VSS VSS sg13_lv_nmos w=8.8u l=0.13u ng=4 ; 75 Ohm, shunts RFOUT in the off state
XRGOFF OFF GOFF VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

.ends atten
