# Diecal

Diecal is a self-calibrating RF power-monitor channel for the transmitter of a 24 GHz radar
sensor chip, designed at transistor level on IHP SG13G2 with the open PDK. It samples the
coupled transmit output, compares it with a programmed level and raises ALARM when the sample
is above that level. A dual-function 4-bit attenuator sets the level in 1 dB steps and also
turns the path off, a square-law detector works against a matched replica, and a StrongARM
comparator with a 7-bit current trim makes the decision. The comparator offset is trimmed
again at every enable by a rounded successive-approximation search, with the attenuator off.

```
            coupled sample (50 ohm)
RFIN ──Lin──┤ atten ├──Lout──┬── Rterm 50 ohm
            └ SER REF[3:0] ATT[3:0] OFF      │ Cc
                                             ▼
                     ┌────────── detector ───────────┐
           VDD ──RL──┤ OUTP (RF)         OUTN (no RF) ├──RL── VDD
                     └──┬─────────────────────────┬──┘
       trim_dac sinks ──┤ TRIM 0..127, SEARCH, TH_EN ├
                        ▼                          ▼
                  INN ┌── comparator (StrongARM + latch) ──┐ INP
                      └────────────────┬───────────────────┘
VREF ── bias (OTA V-to-I) ── IDET IDAC BIAS_OK   │ CMP
CLK, EN, LVL[3:0] ────────── diecal_ctrl (search, decode) ── ALARM, DONE
```

## Results

RESULTS_TABLE

## Using it

The channel is `circuits/diecal_channel.sp` (analog front end `diecal_afe` and the logic
`diecal_ctrl`). The blocks are one SPICE file each in `circuits/`, the logic is
`rtl/diecal_ctrl.sv`, and the benches are in `benches/`.

Build the logic netlist and run the tests:

    make all
    make test

Sign off the whole specification (a whole run takes about an hour of wall time on eight cores):

    signoff run signoff/diecal.toml

The project needs the `signoff` command, which is installed on the design machines and in CI
and is not part of this repository, together with ngspice, Yosys with read_slang, the
ihp-sg13g2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` and GNU
make. `.ci/run` installs the packages and runs everything above. Only a run that ends with
SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every item that is not
met yet is listed with its reason in `signoff/pending`.

## Documents

- `doc/datasheet.md`: the datasheet, with its curves.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/design_notes.md`: failures met during the design, with their causes and fixes.
