model, levels and gate sweep
.include "RUN/header.spice"
.include "RUN/cells.spice"
.include "ROOT/circuits/diecal_afe.sp"
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.options method=gear reltol=1e-4 noopiter gminfactor=100
* supplies and references
Vsupply vdd 0 1.0800
Vvref vref_source 0 0.6000
Rvref vref_source vref 50

* RF sample, off until a window sets its amplitude
Vrf rf_source 0 sin(0 0 2.4e+10) ac 1
Rrf rf_source rfin 50

* comparator clock: held low until the edge that a run sets
Vclk clk_source 0 pwl(0 1.0800 1 1.0800)
Rclk clk_source clk_drive 50
Xclk cmp_clk clk_drive vdd 0 sg13g2_inv_1

* held control lines, each from a kit inverter
Vh_SER h_SER 0 1.0800
Xh_SER SER h_SER vdd 0 sg13g2_inv_1
Vh_REF0 h_REF0 0 1.0800
Xh_REF0 REF0 h_REF0 vdd 0 sg13g2_inv_1
Vh_REF1 h_REF1 0 1.0800
Xh_REF1 REF1 h_REF1 vdd 0 sg13g2_inv_1
Vh_REF2 h_REF2 0 1.0800
Xh_REF2 REF2 h_REF2 vdd 0 sg13g2_inv_1
Vh_REF3 h_REF3 0 1.0800
Xh_REF3 REF3 h_REF3 vdd 0 sg13g2_inv_1
Vh_ATT0 h_ATT0 0 1.0800
Xh_ATT0 ATT0 h_ATT0 vdd 0 sg13g2_inv_1
Vh_ATT1 h_ATT1 0 1.0800
Xh_ATT1 ATT1 h_ATT1 vdd 0 sg13g2_inv_1
Vh_ATT2 h_ATT2 0 1.0800
Xh_ATT2 ATT2 h_ATT2 vdd 0 sg13g2_inv_1
Vh_ATT3 h_ATT3 0 1.0800
Xh_ATT3 ATT3 h_ATT3 vdd 0 sg13g2_inv_1
Vh_OFF h_OFF 0 1.0800
Xh_OFF OFF h_OFF vdd 0 sg13g2_inv_1
Vh_D0 h_D0 0 1.0800
Xh_D0 D0 h_D0 vdd 0 sg13g2_inv_1
Vh_D1 h_D1 0 1.0800
Xh_D1 D1 h_D1 vdd 0 sg13g2_inv_1
Vh_D2 h_D2 0 1.0800
Xh_D2 D2 h_D2 vdd 0 sg13g2_inv_1
Vh_D3 h_D3 0 1.0800
Xh_D3 D3 h_D3 vdd 0 sg13g2_inv_1
Vh_D4 h_D4 0 1.0800
Xh_D4 D4 h_D4 vdd 0 sg13g2_inv_1
Vh_D5 h_D5 0 1.0800
Xh_D5 D5 h_D5 vdd 0 sg13g2_inv_1
Vh_D6 h_D6 0 1.0800
Xh_D6 D6 h_D6 vdd 0 sg13g2_inv_1
Vh_TH_EN h_TH_EN 0 1.0800
Xh_TH_EN TH_EN h_TH_EN vdd 0 sg13g2_inv_1
Vh_SEARCH h_SEARCH 0 1.0800
Xh_SEARCH SEARCH h_SEARCH vdd 0 sg13g2_inv_1
Vh_EN h_EN 0 1.0800
Xh_EN EN h_EN vdd 0 sg13g2_inv_1

* front end
Xafe rfin vref cmp_clk SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF D0 D1 D2 D3 D4 D5 D6 TH_EN SEARCH EN cmp bias_ok vdd 0 diecal_afe

* next-stage loads of the logic outputs
Xload_cmp cmp_load cmp vdd 0 sg13g2_inv_1
Xload_ok ok_load bias_ok vdd 0 sg13g2_inv_1

* current from one detector gate to the other for the gate sweep
Iinj xafe.xdet.gn xafe.xdet.gp dc 0
.control
set num_threads=1
save xafe.outp xafe.outn cmp
let trim_code = 0
let bit = 0
let trial = 0
let rest = 0
let k = 0
let level = 0
let volts = 0
let decision = 0
let qfinal = 0
let outp_mean = 0
let outn_mean = 0
let offset_halfsteps = 0
let vdiff_64 = 0
let vdiff_below = 0
let vdiff_at = 0
let vdiff_above = 0
let vdiff_quiet = 0
let diff_early = 0
let diff_middle = 0
let diff_late = 0
let step = 0
let low_dbm = 0
let high_dbm = 0
let middle_dbm = 0
let amplitude = 0
let vdiff_at = 0
let xa_final = 0
let xb_final = 0
let current_mean = 0
let diff_start = 0
let point = 0
let detector_noise = 0
option temp=85
save xafe.outp xafe.outn xafe.xdet.gp xafe.xdet.gn
alter vh_att0 dc = 0.0000
alter vh_att1 dc = 0.0000
alter vh_att2 dc = 0.0000
alter vh_att3 dc = 0.0000
alter vh_off dc = 0.0000
alter vh_ref0 dc = 1.0800
alter vh_ref1 dc = 1.0800
alter vh_ref2 dc = 1.0800
alter vh_ref3 dc = 1.0800
alter vh_ser dc = 1.0800
alter vh_en dc = 0.0000
alter vh_th_en dc = 1.0800
alter vh_search dc = 1.0800
let trial = 63
if trial < 0
  let trial = 0
end
if trial > 127
  let trial = 127
end
let rest = trial
let k = 0
while k < 7
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let volts = (1 - level)*1.0800
  alter vh_d$&k dc = $&volts
  let k = k + 1
end
op
let vdiff_at = v(xafe.outp) - v(xafe.outn)
destroy all
echo "code_63 = $&vdiff_at"
let trial = 64
if trial < 0
  let trial = 0
end
if trial > 127
  let trial = 127
end
let rest = trial
let k = 0
while k < 7
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let volts = (1 - level)*1.0800
  alter vh_d$&k dc = $&volts
  let k = k + 1
end
op
let vdiff_at = v(xafe.outp) - v(xafe.outn)
destroy all
echo "code_64 = $&vdiff_at"
let trial = 65
if trial < 0
  let trial = 0
end
if trial > 127
  let trial = 127
end
let rest = trial
let k = 0
while k < 7
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let volts = (1 - level)*1.0800
  alter vh_d$&k dc = $&volts
  let k = k + 1
end
op
let vdiff_at = v(xafe.outp) - v(xafe.outn)
destroy all
echo "code_65 = $&vdiff_at"
alter vh_search dc = 0.0000
let trial = 64
if trial < 0
  let trial = 0
end
if trial > 127
  let trial = 127
end
let rest = trial
let k = 0
while k < 7
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let volts = (1 - level)*1.0800
  alter vh_d$&k dc = $&volts
  let k = k + 1
end
op
let vdiff_at = v(xafe.outp) - v(xafe.outn)
destroy all
echo "search_64 = $&vdiff_at"
alter vh_search dc = 1.0800
alter vh_th_en dc = 0.0000
let trial = 64
if trial < 0
  let trial = 0
end
if trial > 127
  let trial = 127
end
let rest = trial
let k = 0
while k < 7
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let volts = (1 - level)*1.0800
  alter vh_d$&k dc = $&volts
  let k = k + 1
end
op
let vdiff_at = v(xafe.outp) - v(xafe.outn)
destroy all
echo "threshold_64 = $&vdiff_at"
alter vh_th_en dc = 1.0800
let trial = 64
let rest = trial
let k = 0
while k < 7
  let level = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let volts = (1 - level)*1.0800
  alter vh_d$&k dc = $&volts
  let k = k + 1
end
dc iinj -4e-05 4e-05 2e-06
let gate_p = v(xafe.xdet.gp)
let gate_n = v(xafe.xdet.gn)
let out_p = v(xafe.outp)
let out_n = v(xafe.outn)
let k = 0
while k < 41
  let point = vector(4)
  let point[0] = gate_p[k]
  let point[1] = gate_n[k]
  let point[2] = out_p[k]
  let point[3] = out_n[k]
  echo sweep $&k $&point
  let k = k + 1
end
destroy all
save all
noise v(xafe.outp, xafe.outn) vrf dec 20 1k 1g
setplot noise2
let detector_noise = onoise_total*1e6
echo "detector_noise_uv = $&detector_noise"
destroy all
.endc
.end
