Detector output noise and static level
vsup vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 {vdd}
ren ens en 50

* RF port through 50 ohm into the 50 ohm termination, the noise's input
vrf rfs 0 dc 0 ac 1
rsrc rfs rfin 50
rterm rfin 0 50

* code 64, SEARCH and threshold leg off, comparator held in reset
vhi hi 0 {vdd}
rhi hi dhi 50
rlo lo 0 50
xbias vref en iref idac ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vdd 0 detector_bias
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

op
let vdiff_static_mv = (v(outp) - v(outn))*1e3
print vdiff_static_mv
.endc
.end
