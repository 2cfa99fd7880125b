"""Attenuator S-parameters in all 17 states, from RFIN to the termination node."""

import argparse
import math
from pathlib import Path

import numpy as np

from diecal import afe, ngspice, sparams
from diecal.states import LINES, STATES, control_words

# matching coils, as the front end has them
LIN = afe.coil_value("Xlin")
LOUT = afe.coil_value("Xlout")

START_HZ = 20e9
STOP_HZ = 28e9
POINTS = 33

# 57 to 64 GHz attenuator, into the front end's own step-up and termination; points 0.25 GHz apart
AFE_60 = afe.BANDS["60"].file
LIN_60 = afe.coil_value("Xlin", AFE_60)
START_60_HZ = 55e9
STOP_60_HZ = 66e9
POINTS_60 = 45
STEP_UP_60 = ("Xlaout", "Rlaout", "XCstep")
TERMINATION_60 = ("Xlterm", "Rlterm", "XRterm")
FRONT_END_NODES = {"A_OUT": "a_out", "TERM": "term", "VSS": "0"}

DECK = """atten_sp: 50 ohm ports, Lin, atten, Lout, detector input at the termination node
{includes}
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xlin p1 a_in coil l={lin}
Xatten a_in a_out ser ref0 ref1 ref2 ref3 att0 att1 att2 att3 off 0 atten
Xlout a_out term coil l={lout}
Vport2 term 0 dc 0 ac 1 portnum 2 z0 50

* detector on the termination node, biased as in the channel
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Idet vdd idet 1u
Xdet term outp outn idet en vdd 0 detector

* control lines
{controls}

.control
set num_threads=1
set wr_singlescale
{runs}
.endc
.end
"""

# The termination at TERM is the rppd, the shunt coil and the detector's input together, so the
# two-port ends with a 50 ohm port in its place, and a copy of the termination on its own node
# gives its admittance and the gate's share of its voltage at every point.
DECK_60 = """atten60_sp: 50 ohm ports, Lin, atten60, the step-up, a port in place of the termination
{includes}
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xlin p1 lin_r coil l={lin}
Rlin lin_r a_in {lin_loss}
Xatten a_in a_out ser ref0 ref1 ref2 ref3 att0 att1 att2 att3 off 0 atten60
{step_up}
Vport2 term 0 dc 0 ac 1 portnum 2 z0 50

* the termination alone, its detector biased as in the channel
Vzterm zterm 0 dc 0 ac 1
{termination}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Idet vdd idet 1u
Xdet zterm outp outn idet en vdd 0 detector

* control lines
{controls}

.control
set num_threads=1
set wr_singlescale
{runs}
ac lin {points} {start} {stop}
let yterm = -i(vzterm)
let gate_share = v(xdet.gp)/v(zterm)
wrdata termination.txt yterm gate_share
echo termination done
.endc
.end
"""

BANDS = {
    "24": dict(cell="atten", deck=DECK, lin=LIN, lout=LOUT, sweep=(POINTS, START_HZ, STOP_HZ),
               band_hz=(22e9, 26e9), at_hz=24e9, suffix="", top_up=False),
    "60": dict(cell="atten60", deck=DECK_60, lin=LIN_60, sweep=(POINTS_60, START_60_HZ, STOP_60_HZ),
               band_hz=(57e9, 64e9), at_hz=60e9, suffix="_60", top_up=True),
}


def henries(value):
    """An inductance written with a SPICE scale letter (p or n), in H."""
    scales = {"p": 1e-12, "n": 1e-9}
    text = value.strip().lower()
    if text[-1:] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def coil_top_up(value, frequency_hz=60e9):
    """Series resistance that, added to the coil's own, gives a Q of 15 at frequency_hz.

    The coil subcircuit sets its resistance for a Q of 15 at 24 GHz, which would be a Q of 37.5
    at 60 GHz, so the 60 GHz bench adds the difference in series.
    """
    return 2 * math.pi * (frequency_hz - 24e9) * henries(value) / 15


def front_end_lines(names, nodes, path=AFE_60, prefix=""):
    """Instance lines of the front end with their nodes renamed for a bench.

    nodes maps front-end nodes to bench nodes, and any other node becomes prefix and its name in
    lower case. An rppd instance has three nodes, every other instance two.
    """
    lines = []
    for name in names:
        words = afe.instance_words(name, path)
        count = 3 if len(words) > 4 and words[4].lower() == "rppd" else 2
        renamed = [nodes.get(word, prefix + word.lower()) for word in words[1:1 + count]]
        label = words[0][0] + prefix + words[0][1:] if prefix else words[0]
        lines.append(" ".join([label] + renamed + words[1 + count:]))
    return "\n".join(lines)


def terminated(network, admittance, name=None):
    """The network as its figures see it with an admittance on port 2 in place of the 50 ohm port.

    With Gamma the termination's reflection, S21 becomes the transducer gain into the termination's
    conductance G, S21 (1 + Gamma) sqrt(50 G) / (1 - S22 Gamma), and S11 the input reflection.
    """
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != network.f.shape:
        raise ValueError("%s: %d admittance points for %d frequencies" % (network.name, admittance.size, len(network.f)))
    if not np.all(admittance.real > 0):
        raise ValueError("%s: the termination has no positive conductance at every point" % network.name)
    s = network.s
    gamma = (1 - 50 * admittance) / (1 + 50 * admittance)
    loaded = 1 - s[:, 1, 1] * gamma
    result = np.zeros_like(s)
    result[:, 1, 0] = result[:, 0, 1] = s[:, 1, 0] * (1 + gamma) * np.sqrt(50 * admittance.real) / loaded
    result[:, 0, 0] = s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] * gamma / loaded
    return sparams.network_from_arrays(network.f, result, name or network.name)


def read_termination(path, frequency_hz):
    """Admittance and gate share of the termination from the deck's wrdata file, on the sp grid."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("termination file %s is missing" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError("%s is not a table of numbers (%s)" % (path, error))
    if data.shape != (len(frequency_hz), 5) or not np.allclose(data[:, 0], frequency_hz, rtol=1e-9):
        raise ValueError("%s does not hold the sp grid's %d points of admittance and gate share"
                         % (path, len(frequency_hz)))
    return data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def control_sources(word, vdd):
    return "\n".join("V%s %s 0 dc %g" % (line.lower(), line.lower(), vdd * word[line]) for line in LINES)


def state_run(state, word, vdd, sweep=(POINTS, START_HZ, STOP_HZ), pattern="sp_{state}.txt"):
    lines = ["alter v%s dc = %g" % (line.lower(), vdd * word[line]) for line in LINES]
    lines.append("sp lin %d %g %g" % sweep)
    lines.append("wrdata %s S_1_1 S_2_1 S_1_2 S_2_2" % pattern.format(state=state))
    lines.append("echo state %s done" % state)
    return "\n".join(lines)


def deck_text(band, settings, words):
    vdd = settings["vdd"]
    fields = dict(
        includes=ngspice.include_lines(settings),
        lin=band["lin"],
        vdd=vdd,
        controls=control_sources(words[STATES[0]], vdd),
        runs="\n".join(state_run(state, words[state], vdd, band["sweep"]) for state in STATES),
    )
    if band["top_up"]:
        points, start, stop = band["sweep"]
        fields.update(lin_loss="%.4g" % coil_top_up(band["lin"]), points=points, start="%g" % start, stop="%g" % stop,
                      step_up=front_end_lines(STEP_UP_60, FRONT_END_NODES),
                      termination=front_end_lines(TERMINATION_60, dict(FRONT_END_NODES, TERM="zterm"), prefix="z_"))
    else:
        fields.update(lout=band["lout"])
    return band["deck"].format(**fields)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atten_sp")
    parser.add_argument("--band", choices=sorted(BANDS), default="24")
    # read by signoff_environment from the command line
    parser.add_argument("--fixtures")
    band = BANDS[parser.parse_args(argv).band]
    settings = ngspice.signoff_environment()
    folder = Path(settings["dir"])
    words = control_words()

    deck = deck_text(band, settings, words)
    for state in STATES:
        (folder / ("sp_%s.txt" % state)).unlink(missing_ok=True)
    output = ngspice.run(deck, folder, band["cell"] + "_sp")
    for state in STATES:
        if "state %s done" % state not in output:
            raise ngspice.SimulationError("the sp analysis of state %s did not finish" % state)

    networks = sparams.read_states(folder)
    for state, network in networks.items():
        network.write_touchstone(str(folder / ("%s_%s" % (band["cell"], state))))

    at_hz = band["at_hz"]
    if band["top_up"]:
        if "termination done" not in output:
            raise ngspice.SimulationError("the ac analysis of the termination did not finish")
        admittance, share = read_termination(folder / "termination.txt", networks["0"].f)
        networks = {state: terminated(network, admittance) for state, network in networks.items()}
        at = int(np.argmin(abs(networks["0"].f - at_hz)))
        print("into the termination: %.1f Ohm at %g GHz, gate share %.3f"
              % (1 / admittance[at].real, at_hz / 1e9, abs(share[at])))
        print("termination%s_ohm = %.2f" % (band["suffix"], 1 / admittance[at].real))
        print("gate_share%s = %.4f" % (band["suffix"], abs(share[at])))
    print("state  atten_dB  relative_dB  error_dB  S11_dB   (%g GHz, corner %s)" % (at_hz / 1e9, settings["corner"]))
    for state, loss, relative, error, reflection in sparams.attenuation_table(networks, at_hz):
        error_text = "" if state == "off" else "%8.3f" % error
        print("%5s  %8.3f  %11.3f  %8s  %6.2f" % (state, loss, relative, error_text, reflection))

    error, frequency = sparams.rms_error_db(networks, band["band_hz"])
    suffix = band["suffix"]
    print("worst RMS error at %.2f GHz" % (frequency / 1e9))
    print("rms_error%s_db = %.4f" % (suffix, error))
    print("isolation%s_db = %.3f" % (suffix, sparams.isolation_db(networks, at_hz)))
    print("insertion_loss%s_db = %.3f" % (suffix, sparams.insertion_loss_db(networks, at_hz)))
    print("off_s11%s_db = %.3f" % (suffix, sparams.input_reflection_db(networks["off"], at_hz)))


if __name__ == "__main__":
    ngspice.bench("atten_sp", main)
