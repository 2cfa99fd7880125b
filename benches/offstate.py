"""Large sample on the off attenuator during the search: reflection, trim shift and switch voltages."""

import argparse
import dataclasses
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from diecal import afe, ngspice, offstate

# largest sample during the search that the datasheet allows
MAX_SAMPLE_DBM = 3.0

# 16 points a carrier period
POINTS = 16
SETTLE_NS = 3.0
WINDOW_NS = 3.0

DETECTOR_PROBE = "@n.xafe.xdet.%s.nsg13_lv_nmos[ids]"

# the attenuator of each band
ATTENUATORS = {"24": "atten", "60": "atten60"}


def load_copy(netlist):
    """A bench copy of the detector's load, segment by segment, with an ammeter across the output drop.

    The copy gives RL at the corner for the trim shift.
    """
    text = "* copy of the detector load, for RL at this corner\n"
    chain = offstate.resistor_chain(netlist, "vdd", "outp")
    nodes = ["vdd"] + ["load_copy_%d" % k for k in range(1, len(chain))] + ["load_copy"]
    for k, (_, _, model, params) in enumerate(chain):
        text += "Xload_copy%d %s %s 0 %s %s\n" % (k, nodes[k], nodes[k + 1], model, params)
    return text + "Vload_copy load_copy 0 dc {vdd - 0.15}\n"


def pair_probes(netlist):
    """Current probes of the detector and replica fingers, each with the sign that reads it from the drain side."""
    return {side: [(DETECTOR_PROBE % name, sign) for name, sign in offstate.side_fingers(netlist, gate, drain)]
            for side, gate, drain in (("detector", "gp", "dp"), ("replica", "gn", "dn"))}


def port_nets(band):
    """The attenuator's RF ports and ground as the front end and the testbench connect them."""
    cell = ATTENUATORS[band.name]
    instances = [nodes for _, nodes, model, _ in offstate.subckt_devices(band.file.read_text(), band.subckt)[1]
                 if model == cell]
    if len(instances) != 1 or len(instances[0]) < 2:
        raise ValueError("%s holds %d instances of %s, not one" % (band.subckt, len(instances), cell))
    return {"rfin": "xafe." + instances[0][0], "rfout": "xafe." + instances[0][1], "vss": "0"}


def node_vectors(ports, terminals, nets):
    """Simulation vector of every attenuator switch terminal, by the subcircuit's node name."""
    vectors = {}
    for nodes in terminals.values():
        for name in nodes:
            if name in nets:
                vectors[name] = nets[name]
            elif name in ports:
                vectors[name] = name
            else:
                vectors[name] = "xafe.xatten." + name
    return vectors


def stepping(band):
    """The windows' fixed step in ps, 16 points a carrier period, and the source frequency, prewarped
    for that step where the band's windows are."""
    step_ps = 1e12 / band.carrier_hz / POINTS
    return step_ps, dataclasses.replace(band, rf_step_ps=step_ps).source_hz


def control(vdd, amplitude, vectors, probes, prefix="", band=afe.BANDS["24"]):
    stop_ns = SETTLE_NS + WINDOW_NS
    step_ps, source_hz = stepping(band)
    saved = ["rf_source", "rfin", "vload_copy#branch"]
    saved += [probe for side in probes.values() for probe, _ in side]
    saved += sorted(set(vector for vector in vectors.values() if vector != "0"))
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.hold("SEARCH", 1, vdd)
    text += "let trial = 64\n" + afe.hold_code("trial", vdd)
    text += "save %s\n" % " ".join(saved)
    text += "set wr_singlescale\nset wr_vecnames\noption method=trap trtol=1000\n"
    for name, volts in (("quiet", 0.0), ("sample", amplitude)):
        text += "alter @vrf[sin] = [ 0 %.6g %g ]\n" % (volts, source_hz)
        text += "tran %.6gp %gn 0 %.6gp\n" % (step_ps, stop_ns, step_ps)
        text += "wrdata %s%s.txt %s\n" % (prefix, name, " ".join(saved))
        text += "echo %s run done\ndestroy all\n" % name
    return text


FINGER_FILE = Path(__file__).resolve().parent.parent / "build" / "extracted" / "atten.spice"
FORMS = ("joined", "fingers")
FORM_NAMES = {"joined": "fingers joined", "fingers": "finger by finger", "schematic": "schematic"}


def finger_netlist(netlist_path, folder, finger_file=FINGER_FILE):
    """The bench's cells with the attenuator finger by finger, as Magic extracted it before joining."""
    finger_file = Path(finger_file)
    if not finger_file.is_file():
        raise ngspice.SimulationError("the finger-by-finger attenuator %s is missing; make layout writes it"
                                      % finger_file)
    text = offstate.replace_subckt(Path(netlist_path).read_text(), finger_file.read_text(), "atten")
    path = Path(folder) / "cells_fingers.spice"
    path.write_text(text)
    return path


def measure(settings, netlist_path, form, amplitude, band=afe.BANDS["24"]):
    """Reflection, trim shift and switch stress of one netlist form."""
    folder = Path(settings["dir"])
    vdd = settings["vdd"]
    netlist = Path(netlist_path).read_text()
    ports, terminals = offstate.switch_terminals(netlist, ATTENUATORS[band.name])
    vectors = node_vectors(ports, terminals, port_nets(band))
    probes = pair_probes(netlist)
    # a prewarped source runs below the carrier, so its own period sets the means
    period = 1 / stepping(band)[1]
    title = "" if band.name == "24" else " at %s GHz" % band.name

    cells = os.path.expandvars(afe.CELL_FILE)
    form_settings = dict(settings, netlist=str(netlist_path))
    deck = ("offstate: large sample on the off attenuator%s, %s\n" % (title, form)
            + ngspice.include_lines(form_settings, band.file, cells)
            + ".options method=gear reltol=1e-4\n"
            + afe.testbench(vdd, band) + load_copy(netlist)
            + ".control\n" + afe.prelude() + control(vdd, amplitude, vectors, probes, form + "_", band)
            + ".endc\n.end\n")
    for name in ("quiet", "sample"):
        (folder / ("%s_%s.txt" % (form, name))).unlink(missing_ok=True)
    output = ngspice.run(deck, folder, "offstate_" + form)
    for name in ("quiet", "sample"):
        if "%s run done" % name not in output:
            raise ngspice.SimulationError("the %s run of the %s form did not finish" % (name, form))

    quiet = offstate.read_waves(folder / ("%s_quiet.txt" % form))
    sample = offstate.read_waves(folder / ("%s_sample.txt" % form))
    start = SETTLE_NS * 1e-9

    delivered = offstate.delivered_power(sample["time"], sample["rf_source"], sample["rfin"],
                                         afe.SOURCE_OHMS, period, start)
    available = offstate.available_power(amplitude, afe.SOURCE_OHMS)

    # The cascodes hold the pair's drains, so the pair current does not follow the
    # output and its change over the window is the change that the output settles to.
    # Each finger's current flows one way only, and the kit's compiled model reports it as
    # positive whichever terminal the extraction named the drain, so we add magnitudes.
    currents = {}
    for name, waves in (("quiet", quiet), ("sample", sample)):
        currents[name] = tuple(sum(abs(offstate.period_mean(waves["time"], waves[probe.lower()], period, start))
                                   for probe, _ in probes[side])
                               for side in ("detector", "replica"))
    load_current = offstate.period_mean(quiet["time"], quiet["vload_copy#branch"], period, start)
    if not load_current > 0:
        raise ngspice.SimulationError("the load copy carries %g A" % load_current)
    load_ohms = 0.15 / load_current

    nets = {device: tuple(vectors[node] for node in nodes) for device, nodes in terminals.items()}
    return {"available": available, "delivered": delivered,
            "reflected_db": offstate.reflected_db(available, delivered),
            "currents": currents, "load_ohms": load_ohms,
            "trim_shift_mv": offstate.trim_shift_mv(currents["quiet"], currents["sample"], load_ohms),
            "stress": offstate.device_stress(sample, nets, start)}


def report(label, found):
    currents = found["currents"]
    print("%s: available %.3f mW, delivered %.4f mW" % (label, found["available"] * 1e3, found["delivered"] * 1e3))
    print("%s: detector mean current %.4f -> %.4f uA, replica %.4f -> %.4f uA, RL %.0f ohm"
          % (label, currents["quiet"][0] * 1e6, currents["sample"][0] * 1e6,
             currents["quiet"][1] * 1e6, currents["sample"][1] * 1e6, found["load_ohms"]))
    for name in offstate.STRESSES:
        print("%s: largest |%s| %.3f V on %s" % (label, name.upper(), found["stress"][name][0],
                                               found["stress"][name][1]))


def main_60(settings, band, sample_dbm, amplitude):
    """The 60 GHz front end, whose attenuator is simulated from its schematic only."""
    found = measure(settings, Path(settings["netlist"]), "schematic", amplitude, band)
    print("sample of %.1f dBm at %s GHz on the off attenuator, corner %s" % (sample_dbm, band.name, settings["corner"]))
    report(FORM_NAMES["schematic"], found)
    print("sample_dbm = %.2f" % sample_dbm)
    print("reflected_db = %.4f" % found["reflected_db"])
    print("trim_shift_mv = %.5f" % found["trim_shift_mv"])
    for name in offstate.STRESSES:
        print("max_%s_v = %.4f" % (name, found["stress"][name][0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="offstate")
    parser.add_argument("--band", choices=sorted(afe.BANDS), default="24")
    # read by signoff_environment from the command line
    parser.add_argument("--fixtures")
    band = afe.BANDS[parser.parse_args(argv).band]
    settings = ngspice.signoff_environment()
    sample_dbm = float(os.environ.get("SIGNOFF_SAMPLE_DBM", MAX_SAMPLE_DBM))
    amplitude = afe.source_amplitude(sample_dbm)
    if band.name != "24":
        return main_60(settings, band, sample_dbm, amplitude)
    netlists = {"joined": Path(settings["netlist"]),
                "fingers": finger_netlist(settings["netlist"], settings["dir"])}

    # the two forms run side by side, each in its own ngspice process
    with ThreadPoolExecutor(max_workers=len(FORMS)) as pool:
        jobs = {form: pool.submit(measure, settings, netlists[form], form, amplitude) for form in FORMS}
        results = {form: jobs[form].result() for form in FORMS}

    print("sample of %.1f dBm at 24 GHz on the off attenuator, corner %s" % (sample_dbm, settings["corner"]))
    for form in FORMS:
        report(FORM_NAMES[form], results[form])
    worst = offstate.worse_forms({form: results[form] for form in FORMS})
    print("sample_dbm = %.2f" % sample_dbm)
    for form in FORMS:
        print("%s_reflected_db = %.4f" % (form, results[form]["reflected_db"]))
        print("%s_trim_shift_mv = %.5f" % (form, results[form]["trim_shift_mv"]))
    print("the rows take the worse form of each figure")
    print("reflected_db = %.4f" % worst["reflected_db"])
    print("trim_shift_mv = %.5f" % worst["trim_shift_mv"])
    for name in offstate.STRESSES:
        print("max_%s_v = %.4f" % (name, worst["stress"][name]))


if __name__ == "__main__":
    ngspice.bench("offstate", main)
