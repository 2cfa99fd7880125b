"""Phase margin and unity-gain frequency of the bias reference loop."""

from diecal import loopgain, ngspice

# loop broken at the amplifier input, VR on the return side
LOOP = "xbias vref en idet idac bias_ok vdd 0 loop_y loop_x bias_probe"


def main():
    loopgain.bias_loop_bench("bias_loop", "Bias loop gain by double injection", "bias", "XMOA", "VR", LOOP)


if __name__ == "__main__":
    ngspice.bench("bias_loop", main)
