"""Control code for the comparator's input-referred noise, an estimate from .noise."""

NAMES = ["tclk", "tend", "tint", "xcm_level", "clock_level", "clock_from", "clock_to", "drain_target",
         "drain_miss", "noise_corner", "noise_count"]


def integration_time(dut, clock_node, vdd, result):
    """After a transient that fires the comparator once, the time from the clock edge until the
    latch nodes' common mode leaves 90 % of VDD, in the vector named result.

    The pair integrates until then, because from there on the cross-coupled nMOS are on and
    the latch amplifies signal and noise alike.
    """
    return ("meas tran tclk when v(%(clock)s)=%(half).4f rise=1\n"
            "let xcm_level = (v(%(dut)s.xa) + v(%(dut)s.xb))/2\n"
            "meas tran tend when xcm_level=%(level).4f fall=1\n"
            "let %(result)s = tend - tclk\n"
            % {"clock": clock_node, "half": vdd / 2, "dut": dut, "level": 0.9 * vdd, "result": result})


def input_noise(dut, source, clock_source, vdd, tint, result):
    """Input-referred noise in uV rms, weighted by the integration window, printed as result.

    We hold the clock, through the DC source clock_source in series with it, at the level that
    puts the pair's drains 150 mV below VDD, found by a coarse and then a fine DC sweep because
    the drains fall steeply with the clock level at -40 C. The pair is then saturated with the
    precharge pMOS as its load and the latch still off. The load adds noise that the real
    integration does not have, so the estimate errs high.

    The window of length tint is a sinc filter with a noise bandwidth of 1/(2 tint). A single pole
    at 1/(pi tint) has the same noise bandwidth and does not alias the sinc's lobes on a log grid.
    """
    return ("let drain_target = %(vdd).4f - 0.15\n"
            "dc %(clock)s 0 %(vdd).4f 0.005\n"
            "meas dc clock_level when v(%(dut)s.dp)=drain_target fall=1\n"
            "let clock_from = clock_level - 0.005\n"
            "let clock_to = clock_level + 0.005\n"
            "destroy all\n"
            "dc %(clock)s $&clock_from $&clock_to 0.0001\n"
            "meas dc clock_level when v(%(dut)s.dp)=drain_target fall=1\n"
            "destroy all\n"
            "alter %(clock)s dc = $&clock_level\n"
            "op\n"
            "let drain_miss = abs(v(%(dut)s.dp) - drain_target)\n"
            "if drain_miss gt 0.01\n"
            "  echo error: the noise bias point missed the drain target\n"
            "  quit 1\n"
            "end\n"
            "destroy all\n"
            "noise v(%(dut)s.dp, %(dut)s.dn) %(source)s dec 40 1k 100G 1\n"
            "setplot previous\n"
            "let noise_corner = 1/(pi*%(tint)s)\n"
            "let noise_density = inoise_spectrum^2/(1 + (frequency/noise_corner)^2)\n"
            "let noise_cumulative = integ(noise_density)\n"
            "let noise_count = length(noise_cumulative)\n"
            "let %(result)s = sqrt(noise_cumulative[noise_count - 1])*1e6\n"
            'echo "%(result)s = $&%(result)s"\n'
            "destroy all\n"
            % {"vdd": vdd, "clock": clock_source, "dut": dut, "source": source, "tint": tint, "result": result})


def detector_output_noise(keep_op=False):
    """The front end's differential output noise in uV rms, printed as detector_noise_uv.

    The runs save every vector for it, because a save list empties the noise plots. With keep_op
    the analysis also keeps its operating point as plot op1 and leaves it the current plot, for a
    bench that reads the levels at that point instead of solving it again; the caller destroys it.
    """
    analysis = "save all\nnoise v(xafe.outp, xafe.outn) vrf dec 20 1k 1g\n"
    if keep_op:
        analysis = "option keepopinfo\n" + analysis + "option keepopinfo=0\n"
    return (analysis
            + "setplot noise2\n"
            "let detector_noise = onoise_total*1e6\n"
            'echo "detector_noise_uv = $&detector_noise"\n'
            + ("setplot op1\n" if keep_op else "destroy all\n"))
