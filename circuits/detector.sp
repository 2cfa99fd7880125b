* Square-law detector pair with its replica
.subckt detector RFIN OUTP OUTN IDET EN VDD VSS

* enable inverter
* minimum devices, it only holds the gate node down in power-down
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* gate reference
* Two 5 um fingers of the pair geometry, so IDET of 1 uA gives 5 uA in each side. A 10 um
* finger against the pair's 5 um fingers left the pair at 3.3 uA through the narrow-width shift.
* The stacked diode biases the cascodes, which hold the pair drains at the reference VGS.
* At L = 0.5 um DIBL doubled the pair current when its drains sat 0.8 V above the diode's.
XMCR IDET IDET VGB VSS sg13_lv_nmos w=10u l=0.5u ng=1
XMREF VGB VGB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
* power-down clamp, holds the pair off while the bias is off
XMOFF VGB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 3 pF shunts the diode and IDET noise, which is common to both gates anyway
XCG VGB VSS cap_cmim w=45u l=45u

* gate resistors
* 1 kOhm, half the first cut's, because the pair current rises as T^3.2 and at 85 C the
* output noise would take the residual past its budget. Same length, so the drawn ends stay put.
XRGP VGB GP VSS rppd w=1u l=3.62u b=0
XRGN VGB GN VSS rppd w=1u l=3.62u b=0

* coupling capacitor
* 1 pF, so the divider with the 35 fF gate keeps 97 % of the swing at the gate.
* The top plate is on the gate, so the bottom plate's load to the substrate sits on RFIN.
XCC GP RFIN cap_cmim w=25.8u l=25.8u

* detector and replica
* W/L 100 puts 5 uA near IC 0.05, so the response stays close to the exponential law.
* Ten 5 um fingers each, drawn ABBA between dummies.
XM1 DP GP VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10
XM2 DN GN VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10

* cascodes
* same density as the stacked diode, so the pair VDS equals the reference VDS
XMCP OUTP IDET DP VSS sg13_lv_nmos w=50u l=0.5u ng=5
XMCN OUTN IDET DN VSS sg13_lv_nmos w=50u l=0.5u ng=5

* loads
* 30 kOhm gives ID*RL = 150 mV at 5 uA, which places the tt trip near -15 dBm behind 6.5 dB of attenuator loss.
* Each is drawn as two 57.9 um bars in series, the four bars in ABBA order.
XRLP VDD OUTP VSS rppd w=1u l=115.8u b=0
XRLN VDD OUTN VSS rppd w=1u l=115.8u b=0

* output filter
* 2 pF with RL sets tau = 64 ns (77 ns at ss_hot). The output noise falls as the square root
* of this capacitance, and the largest search move (32 steps, 24 mV) still settles to 0.04 mV
* in the 500 ns before the decision, well inside a quarter step.
XCFP OUTP VSS cap_cmim w=36.5u l=36.5u
XCFN OUTN VSS cap_cmim w=36.5u l=36.5u
.ends detector
