Detector output noise, static level and 24 GHz response
vsup vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 {vdd}
ren ens en 50

* 24 GHz sample through 50 ohm into the 50 ohm termination
.param amp=0
vrf rfs 0 dc 0 ac 1 sin(0 {amp} 24g)
rsrc rfs rfin 50
rterm rfin 0 50

* code 64, SEARCH and threshold leg off, comparator held in reset
vhi hi 0 {vdd}
rhi hi dhi 50
rlo lo 0 50
xbias vref en idet idac bias_ok vdd 0 bias
xdet rfin outp outn idet en vdd 0 detector
xdac lo lo lo lo lo lo dhi lo lo outp outn idac en vdd 0 trim_dac
xcmp outn outp lo cmp vdd 0 comparator
cok bias_ok 0 3f

.options method=gear reltol=1e-4
.control
set num_threads=1

* differential noise from 1 kHz to 1 GHz, the output pole is near 6 MHz
* Devices are silent in transient, so this is an estimate from .noise.
noise v(outp,outn) vrf dec 20 1k 1g
setplot noise2
let out_noise_uv = onoise_total*1e6
print out_noise_uv

* gate transfer at 24 GHz
ac lin 1 24g 24g
let gate_gain = mag(v(xdet.gp))
let rfin_gain = mag(v(rfin))
let rfin_per_gate = rfin_gain/gate_gain
set gate_gain = $&gate_gain
set rfin_per_gate = $&rfin_per_gate

op
let vdiff_static_mv = (v(outp) - v(outn))*1e3
print vdiff_static_mv
let id_static = @n.xdet.xm1.nsg13_lv_nmos[ids]
let load_ohm = (v(vdd) - v(outp))/(@n.xdet.xmcp.nsg13_lv_nmos[ids] + @n.xdac.xmp6.nsg13_lv_nmos[ids])
set id_static = $&id_static
set load_ohm = $&load_ohm

* response at gate amplitudes in mV peak
* The settled output drop is the rise of the mean RF-side drain current times RL. Averaging
* the current once the 0.7 ns gate network has settled saves the six output time constants.
* Only the two levels that give the responsivity are run, because each costs 35 CPU-seconds.
foreach vg 28 32
  let amp_v = $vg*1e-3/$gate_gain
  alterparam amp = $&amp_v
  reset
  save @n.xdet.xm1.nsg13_lv_nmos[ids]
  tran 1p 8n 4n
  linearize @n.xdet.xm1.nsg13_lv_nmos[ids]
  let drop = (mean(@n.xdet.xm1.nsg13_lv_nmos[ids]) - $id_static)*$load_ohm*1e3
  echo "gate $vg mV: vdiff drop $&drop mV"
  set drop_$vg = $&drop
end

* small-signal responsivity at the trip level, from 28 and 32 mV at the gate
let p28_mw = (28e-3*$rfin_per_gate)^2/100*1e3
let p32_mw = (32e-3*$rfin_per_gate)^2/100*1e3
let responsivity_mv_per_mw = ($drop_32 - $drop_28)/(p32_mw - p28_mw)
let responsivity_mv_per_mv2 = ($drop_32 - $drop_28)/(32^2 - 28^2)
print responsivity_mv_per_mw responsivity_mv_per_mv2
let trip_rfin_dbm = 10*log10((30e-3*$rfin_per_gate)^2/100*1e3)
echo "30 mV at the gate is $&trip_rfin_dbm dBm into the termination"
.endc
.end
