* Dual-function 4-bit switching attenuator for 57 to 64 GHz, after the switching T-attenuator of Millimeter-Wave
* Concurrent Dual-Band SiGe BiCMOS RFIC Phased-Array Transmitter and Components, Section 4.2.3
.subckt atten60 RFIN RFOUT SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF VSS

* Sections, order, decode and gate feeds are those of atten. We started from its widths divided by 2.5,
* which keeps the share of off capacitance at 60 GHz, but that gave 16.3 dB of reference-state loss at tt
* with the bench's detector on the termination node: the path's on-resistance, not the junctions, sets
* the loss. Widths, arms and both coils were then fitted by least squares to the 16 steps at 1 GHz points
* from 57 to 64 GHz at the four corners, with a penalty on loss above 12 dB at tt. The fit brought the
* total width back to about that of atten (283 um against 297 um) and moved it from the bypasses into the
* T series arms, so the T 1 dB arms are the widest devices and the Pi sections are near their 24 GHz sizes.
* Pi arms stop at 26 Ohm of rppd (l = 0.53 um at w = 8 um), the fit asking for less.
* Bodies are tied to VSS. On-resistances below are typical, for 660 Ohm um.

* T 2 dB
XMT2A RFIN GT2A T2M VSS sg13_lv_nmos w=25.41u l=0.13u ng=11 ; 26 Ohm series arm, opens RFIN in the off state
XRGT2A SER GT2A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT2B T2M GT2B N1 VSS sg13_lv_nmos w=25.41u l=0.13u ng=11 ; 26 Ohm series arm
XRGT2B SER GT2B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRT2P T2M T2C VSS rppd w=0.5u l=11.32u b=0 ; 6.0 kOhm, shunt arm, trims the step
XMT2P T2C GT2P VSS VSS sg13_lv_nmos w=2.79u l=0.13u ng=1 ; 237 Ohm shunt switch, small beside the arm's 6 kOhm
XRGT2P ATT1 GT2P VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT2R RFIN GT2R N1 VSS sg13_lv_nmos w=15.00u l=0.13u ng=6 ; 44 Ohm bypass, the series arms carry about half the reference path
XRGT2R REF1 GT2R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* Pi 8 dB
XRP8A N1 P8CA VSS rppd w=8u l=0.53u b=0 ; 26 Ohm, shortest rppd we use, the switch below sets the arm
XMP8A P8CA GP8A VSS VSS sg13_lv_nmos w=5.78u l=0.13u ng=2 ; 114 Ohm, most of the shunt arm
XRGP8A ATT3 GP8A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP8B N2 P8CB VSS rppd w=8u l=0.53u b=0 ; 26 Ohm, shortest rppd we use, the switch below sets the arm
XMP8B P8CB GP8B VSS VSS sg13_lv_nmos w=5.78u l=0.13u ng=2 ; 114 Ohm, most of the shunt arm
XRGP8B ATT3 GP8B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMP8S N1 GP8S P8X VSS sg13_lv_nmos w=7.71u l=0.13u ng=3 ; 86 Ohm, most of the series arm
XRGP8S SER GP8S VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP8S P8X N2 VSS rppd w=8u l=0.67u b=0 ; 31 Ohm, rest of the series arm
XMP8R N1 GP8R N2 VSS sg13_lv_nmos w=23.00u l=0.13u ng=10 ; 29 Ohm bypass
XRGP8R REF3 GP8R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* Pi 4 dB
XRP4A N2 P4CA VSS rppd w=8u l=0.53u b=0 ; 26 Ohm, shortest rppd we use, the switch below sets the arm
XMP4A P4CA GP4A VSS VSS sg13_lv_nmos w=2.39u l=0.13u ng=1 ; 276 Ohm, most of the shunt arm
XRGP4A ATT2 GP4A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP4B N3 P4CB VSS rppd w=8u l=0.53u b=0 ; 26 Ohm, shortest rppd we use, the switch below sets the arm
XMP4B P4CB GP4B VSS VSS sg13_lv_nmos w=2.39u l=0.13u ng=1 ; 276 Ohm, most of the shunt arm
XRGP4B ATT2 GP4B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMP4S N2 GP4S P4X VSS sg13_lv_nmos w=17.64u l=0.13u ng=7 ; 37 Ohm, most of the series arm
XRGP4S SER GP4S VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRP4S P4X N3 VSS rppd w=8u l=0.53u b=0 ; 26 Ohm, rest of the series arm
XMP4R N2 GP4R N3 VSS sg13_lv_nmos w=18.56u l=0.13u ng=8 ; 36 Ohm bypass
XRGP4R REF2 GP4R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* T 1 dB
XMT1A N3 GT1A T1M VSS sg13_lv_nmos w=57.84u l=0.13u ng=24 ; 11 Ohm series arm, opens the line in the off state; the widest switch, it carries most of the reference path
XRGT1A SER GT1A VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT1B T1M GT1B RFOUT VSS sg13_lv_nmos w=57.84u l=0.13u ng=24 ; 11 Ohm series arm
XRGT1B SER GT1B VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XRT1P T1M T1C VSS rppd w=2u l=1.93u b=0 ; 286 Ohm, shunt arm, trims the step
XMT1P T1C GT1P VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=1 ; 458 Ohm shunt switch
XRGT1P ATT0 GT1P VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs
XMT1R N3 GT1R RFOUT VSS sg13_lv_nmos w=10.04u l=0.13u ng=4 ; 66 Ohm bypass, a quarter of the reference path
XRGT1R REF0 GT1R VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

* isolation
XMOFF RFOUT GOFF VSS VSS sg13_lv_nmos w=3.50u l=0.13u ng=1 ; 189 Ohm, shunts RFOUT in the off state; small, as the open series switches give most of the isolation
XRGOFF OFF GOFF VSS rppd w=0.5u l=46u b=0 ; 24 kOhm gate feed, over 20 kOhm at bcs

.ends atten60
