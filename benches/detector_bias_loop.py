"""Phase margin and unity-gain frequency of the loop that holds X in the detector bias."""

from diecal import loopgain, ngspice

# the reference from the bias block, and the loop broken at the gate of XMX, Y on the return side
LOOP = """xbias vref en iref idac ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vdd 0 loop_y loop_x detector_bias_probe"""


def main():
    loopgain.bias_loop_bench("detector_bias_loop", "Detector bias loop gain by double injection", "detector_bias",
                             "XMX", "Y", LOOP)


if __name__ == "__main__":
    ngspice.bench("detector_bias_loop", main)
