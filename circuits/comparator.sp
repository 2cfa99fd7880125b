* StrongARM comparator with a set-reset latch
.subckt comparator INP INN CLK Q VDD VSS

* clocked tail
* square and 1 um long, to hold the evaluation current down and keep the pair near weak inversion.
* Kept at this size with the larger integration capacitors, because a 1 mV decision still
* completes within 21 ns at ss_hot and a stronger tail would shorten the integration again.
XMT TAIL CLK VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* input pair
* 16 um2 a device gives 1.4 mV of pair offset sigma and raises gm/ID for noise,
* as separate instances so each draws its own mismatch
XM1 DP INP TAIL VSS sg13_lv_nmos w=16u l=1u ng=8
XM2 DN INN TAIL VSS sg13_lv_nmos w=16u l=1u ng=8

* integration capacitors
* 800 fF on each drain stretches the integration to 4 to 13 ns, so the pair's noise is averaged
* over that window. More would lower the noise further, but each side draws C*VDD^2 a decision,
* and at 1 pF the comparator took 3.4 uW at tt against its 3.5 uW share of the monitoring power
* (2.9 uW at 800 fF).
XCP DP VSS cap_cmim w=23.1u l=23.1u
XCN DN VSS cap_cmim w=23.1u l=23.1u

* cross-coupled nmos
* 0.6 um2 a device, its offset is divided by the pair gain at the handover
XM3 XA XB DP VSS sg13_lv_nmos w=2u l=0.3u ng=1
XM4 XB XA DN VSS sg13_lv_nmos w=2u l=0.3u ng=1

* cross-coupled pmos
* long enough to keep its offset small, wide enough to pull the winning side up within a ns
XM5 XA XB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM6 XB XA VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1

* precharge switches
* minimum length, sized to reset every node within the 500 ns low phase with margin
XM7 XA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8 XB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* The noise estimate holds these two on as the pair's load, and at 1/0.13 um their flicker noise
* was over half of it. 8/1 um keeps the same strength with 60 times the area.
XM9 DP CLK VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM10 DN CLK VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* output inverters
* The set-reset latch loads its inputs differently in its two states, which showed as more
* than 1 mV of hysteresis. Equal inverters give XA and XB the same load at every decision.
XM11 YA XA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 YA XA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM13 YB XB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM14 YB XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* set-reset latch
* YA rises when INP wins and sets Q. Both inputs are low in reset, so Q holds.
XM15 Q YB NQ VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM16 NQ QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM17 Q YB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM19 QB YA NQB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM20 NQB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM21 QB YA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM22 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire load
CWT TAIL VSS 2f
CWP DP VSS 1f
CWN DN VSS 1f
CWA XA VSS 1f
CWB XB VSS 1f
CWQ Q VSS 2f
CWQB QB VSS 1f
CWYA YA VSS 1f
CWYB YB VSS 1f

.ends comparator
