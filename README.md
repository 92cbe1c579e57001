# ISLAPS

ISLAPS is a 5-bit switch-type passive phase shifter for the 57 to 64 GHz ISM
band on IHP SG13G2, one element of the beamformer of a 60 GHz phased-array
transceiver. Five switched stages sit in cascade between two 50 ohm ports and
draw no DC current in the RF path. Five control pins select one of 32 states in
steps of 11.25 degrees. The 180 degree bit switches between a low-pass and a
high-pass network, so that their opposite frequency slopes cancel and the step
stays flat across the band and between capacitor corners.

```
rf_in - line0 - stage180 - line1 - stage11 - line2 - stage45 - line3 - stage22 - line4 - stage90 - line5 - rf_out
                   |            |            |            |            |
                 g4,g4_n      g0,g0_n      g2,g2_n      g1,g1_n      g3,g3_n
                   |            |            |            |            |
b4 b3 b2 b1 b0 ---------------------- driver (kit inverters) ------------------------ vdd vss
```

## Results

Every figure is from the schematic (no layout is extracted yet), from
`signoff run signoff/islaps.toml` in `make test` at the commit that added this
table. Each is the worst of the four corners typ, slow_hot, slow_cold and
fast_cold, unless a row names one corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| RMS phase error over 32 states, 60 GHz | at most 8 deg | 2.00 deg (0.39 at typ) | slow_hot | schematic |
| RMS phase error, 10 mismatch samples | at most 8 deg | 0.53 deg | typ | schematic |
| 180 degree bit, 57 to 64 GHz | 174 to 186 deg | 179.2 to 182.7 deg | slow_hot | schematic |
| Worst-state insertion loss, 60 GHz | at most 24 dB | 11.3 dB (9.9 at typ) | slow_hot | schematic |
| RMS gain error, 60 GHz | at most 2.5 dB | 0.93 dB | slow_hot | schematic |
| Input return loss, 57 to 64 GHz | at least 8 dB | 14.9 dB | slow_cold | schematic |
| Output return loss, 57 to 64 GHz | at least 8 dB | 11.0 dB | slow_hot | schematic |
| Static driver power | at most 50 nW | 15.9 nW | typ | schematic |
| Bit weight error at the pins, transient | at most 50 % | 5.9 % (2.8 at typ) | fast_cold | schematic |
| Model against transistors | at most 1.5 deg | not built | | |

Both stretch rows are met on the schematic: RMS phase error at most 5 degrees
and worst loss at most 18 dB. Noise figure equals the loss, since the RF path
is passive. The open items are listed in signoff/pending. doc/design.rst has
the per-corner figures and each stage alone.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm ports, DC at vss |
| b0 .. b4 | input | Control word, b_k high selects the phase state of the bit of weight 11.25 x 2^k degrees |
| vdd | supply | Driver supply, 1.08 to 1.32 V |
| vss | ground | RF and driver ground |

## Commands

`make typ` runs the states bench at typical and prints S21 phase, S21 gain, S11
and S22 against frequency for all 32 states. The Touchstone files are left in
build/typ/.

`make test` runs the tests of the reduction, then `signoff run` on each
configuration in signoff/, then prints the open items in signoff/pending. CI
(.ci/run) calls it.

`make stages` runs each stage alone between 50 ohm ports at typical, in both
states, and prints what the 32 states would give if the stages did not
interact. `make corners` runs the states bench at every corner and over the
fixed-seed mismatch samples.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs the benches
  at every corner and holds each figure to the specification. Only a run that
  ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
  failed is listed in signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with venv. The Makefile makes .venv/ from PyPI with numpy, scipy,
  scikit-rf, matplotlib and pytest, at the versions in requirements.txt.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: banks (leaf cells), stages, coil, line, driver, top |
| benches/ | ngspice decks: states, switching, power, and one per stage |
| islaps/ | The reduction from ngspice results to the specification's figures |
| tests/ | Tests of the reduction; their inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design notes, plan review and design failures |
