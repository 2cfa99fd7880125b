"""Phase margin and unity-gain frequency of the loop that holds X in the detector bias."""

from pathlib import Path

from diecal import loopgain, ngspice

BENCH = """
.include "{probe}"
vsup vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 {vdd}
ren ens en 50
vhi hi 0 {vdd}
rhi hi dhi 50
xbias vref en iref idac ref_ok vdd 0 bias

* loop broken at the gate of XMX, Y on the return side
xdbias iref ref_ok en idet bias_ok vdd 0 loop_y loop_x detector_bias_probe
vinj loop_n loop_y dc 0 ac 1
vsense loop_n loop_x dc 0
iinj 0 loop_n dc 0 ac 0

* next stages
xdet rfin outp outn idet en vdd 0 detector
rterm rfin 0 50
xdac 0 0 0 0 0 0 dhi 0 0 outp outn idac en vdd 0 trim_dac
cok bias_ok 0 3f

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 1g
let vx = ac1.v(loop_n)
let vy = ac1.v(loop_y)
let ix = i(vsense)
let iy = i(vinj)
wrdata injection.dat real(vx) imag(vx) real(vy) imag(vy) real(ix) imag(ix) real(iy) imag(iy)
.endc
.end
"""


def main():
    settings = ngspice.signoff_environment()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    probe = folder / "detector_bias_probe.sp"
    probe.write_text(loopgain.open_subckt(netlist, "detector_bias", "XMX", "Y", "detector_bias_probe"))

    deck = "Detector bias loop gain by double injection\n" + ngspice.include_lines(settings)
    deck += BENCH.format(probe=probe, vdd=settings["vdd"])
    ngspice.run(deck, folder, "detector_bias_loop")

    frequency, tv, ti = loopgain.read_injection(folder / "injection.dat")
    phase_margin, unity_gain = loopgain.margins(frequency, loopgain.combine(tv, ti))
    print("phase_margin_deg = %.2f" % phase_margin)
    print("unity_gain_mhz = %.4f" % (unity_gain / 1e6))


if __name__ == "__main__":
    ngspice.bench("detector_bias_loop", main)
