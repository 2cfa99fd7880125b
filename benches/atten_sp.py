"""Attenuator S-parameters in all 17 states, from RFIN to the termination node."""

from pathlib import Path

from diecal import afe, ngspice, sparams
from diecal.states import LINES, STATES, control_words

# matching coils, as the front end has them
LIN = afe.coil_value("Xlin")
LOUT = afe.coil_value("Xlout")

START_HZ = 20e9
STOP_HZ = 28e9
POINTS = 33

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


def control_sources(word, vdd):
    return "\n".join("V%s %s 0 dc %g" % (line.lower(), line.lower(), vdd * word[line]) for line in LINES)


def state_run(state, word, vdd, sweep=(POINTS, START_HZ, STOP_HZ), pattern="sp_{state}.txt"):
    lines = ["alter v%s dc = %g" % (line.lower(), vdd * word[line]) for line in LINES]
    lines.append("sp lin %d %g %g" % sweep)
    lines.append("wrdata %s S_1_1 S_2_1 S_1_2 S_2_2" % pattern.format(state=state))
    lines.append("echo state %s done" % state)
    return "\n".join(lines)


def main():
    settings = ngspice.signoff_environment()
    folder = Path(settings["dir"])
    words = control_words()
    vdd = settings["vdd"]

    deck = DECK.format(
        includes=ngspice.include_lines(settings),
        lin=LIN,
        lout=LOUT,
        vdd=vdd,
        controls=control_sources(words[STATES[0]], vdd),
        runs="\n".join(state_run(state, words[state], vdd) for state in STATES),
    )
    for state in STATES:
        (folder / ("sp_%s.txt" % state)).unlink(missing_ok=True)
    output = ngspice.run(deck, folder, "atten_sp")
    for state in STATES:
        if "state %s done" % state not in output:
            raise ngspice.SimulationError("the sp analysis of state %s did not finish" % state)

    networks = sparams.read_states(folder)
    for state, network in networks.items():
        network.write_touchstone(str(folder / ("atten_%s" % state)))

    print("state  atten_dB  relative_dB  error_dB  S11_dB   (24 GHz, corner %s)" % settings["corner"])
    for state, loss, relative, error, reflection in sparams.attenuation_table(networks):
        error_text = "" if state == "off" else "%8.3f" % error
        print("%5s  %8.3f  %11.3f  %8s  %6.2f" % (state, loss, relative, error_text, reflection))

    error, frequency = sparams.rms_error_db(networks)
    print("worst RMS error at %.2f GHz" % (frequency / 1e9))
    print("rms_error_db = %.4f" % error)
    print("isolation_db = %.3f" % sparams.isolation_db(networks))
    print("insertion_loss_db = %.3f" % sparams.insertion_loss_db(networks))
    print("off_s11_db = %.3f" % sparams.input_reflection_db(networks["off"]))


if __name__ == "__main__":
    ngspice.bench("atten_sp", main)
