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

The five switch banks are drawn and extracted. Every figure below is
simulated on the extracted banks, with the driver and pin buffers as the kit's
transistors, by `signoff run` on signoff/islaps.toml and signoff/core.toml in
`make test` at commit a4e105f, or predicted by the cascade model of the same
run. Each is the worst of the five corners typ, slow_hot, slow_cold, fast_cold
and fast_cold_cap_low, unless a row names one corner. The banks pass DRC and
LVS, and both runs end in SIGNOFF PASS.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| RMS phase error over 32 states, 60 GHz | at most 8 deg | 3.73 deg (1.05 at typ) | slow_hot | extracted |
| RMS phase error, 10 mismatch samples | at most 8 deg | 1.13 deg | typ | extracted |
| 180 degree bit, 57 to 64 GHz | 174 to 186 deg | 177.2 to 183.0 deg | slow_hot, fast_cold | extracted |
| Worst-state insertion loss, 60 GHz | at most 24 dB | 12.4 dB (11.0 at typ) | slow_hot | extracted |
| RMS gain error, 60 GHz | at most 2.5 dB | 1.15 dB | slow_hot | extracted |
| Input return loss, 57 to 64 GHz | at least 8 dB | 8.7 dB | fast_cold_cap_low | extracted |
| Output return loss, 57 to 64 GHz | at least 8 dB | 10.3 dB | fast_cold_cap_low | extracted |
| Static driver power | at most 50 nW | 17.3 nW | typ | extracted banks, driver from its schematic |
| Bit weight error at the pins, transient | at most 50 % | 13.8 % (5.2 at typ) | slow_hot | extracted banks, driver from its schematic |
| Model against transistors | at most 1.5 deg | 0.016 deg | typ | model against extracted |
| RMS phase error predicted by the model | at most 8 deg | 3.71 deg | slow_hot | model |
| Worst-state loss predicted by the model | at most 24 dB | 12.4 dB | slow_hot | model |

Both stretch rows at 60 GHz are met: RMS phase error at most 5 degrees and
worst loss at most 18 dB. The RMS phase error at the worst point of the band
(10.5 to 15.2 degrees, at a band edge) misses its printed stretch row. Noise
figure equals the loss, since the RF path is passive, and is taken from the
model: 8.8 to 11.0 dB at 60 GHz at typical, and 17.8 dB at worst over the band
and the corners (state 16 at 57 GHz, fast_cold_cap_low). The open items are
listed in signoff/pending. The datasheet, built by `make datasheet`, has every
row with its source, and its plots. The design notes have the per-corner
figures, each stage alone, the cascade model and the crossings outside the
locked corners.

![The five banks of the drawn core](doc/core.png)

The picture is drawn from the built GDS by layout/picture.py.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm ports, DC at vss |
| b0 .. b4 | input | Control word, b_k high selects the phase state of the bit of weight 11.25 x 2^k degrees |
| vdd | supply | Driver supply, 1.08 to 1.32 V |
| vss | ground | RF and driver ground |

## Commands

`make test` draws the core, runs the tests of the reduction, the model, the
datasheet and the floorplan, applies each slip in tests/slips/ to a copy of the
project and fails unless a test catches it (`make slips`), checks the stage
netlists and the top level against the floorplan, then runs `signoff run` on
each configuration in signoff/ and prints the open items in signoff/pending.
CI (.ci/run) calls it.

`make typ` runs the states bench at typical and prints S21 phase, S21 gain, S11
and S22 against frequency for all 32 states. The Touchstone files are left in
build/typ/.

`make corners` runs the states bench at every corner and over the fixed-seed
mismatch samples.

`make stages` runs each stage alone between 50 ohm ports at typical, in both
states, and prints what the 32 states would give if the stages did not
interact.

`make crossings` runs the states bench once at each crossing of process,
supply, temperature and passives that the locked corners don't hold, from
crossings/islaps.toml. CI does not run it.

`make layout` draws the five banks with layout/banks.tcl into build/layout/,
taking every device size from circuits/bankNN.sp.
`make layout extract` then runs DRC, LVS, the extraction and the states bench
on the extracted banks through `signoff run signoff/core.toml`.

`make floorplan` places the drawn banks, the coils as one-turn TopMetal2 loops
and the lines along the RF axis, prints every lead and strap length with the
coils, the stage sizes and the total area, and draws doc/floorplan.png. It
reads the stage netlists in circuits/, or in the folder given as
`FLOORPLAN_CIRCUITS`, whose coils take three pins (`coil a b vss`) and whose
leads and straps are `wire` instances. `python -m islaps.floorplan --check`
fails on any wire whose written length differs from the floorplan's by more
than 1 um, on any wire that only one of them has, and on a line of the top
level shorter than the floorplan needs.

`make model` runs the model bench at typical. It simulates each stage alone in
both states and each line, cascades them in the order of the top level, and
prints every state's predicted lag and gain beside those of the whole circuit
as transistors.

`make datasheet` builds doc/datasheet.md and its plots from the last
`signoff run` of each configuration, so it follows `make test`.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs the benches
  at every corner and holds each figure to the specification. Only a run that
  ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
  failed is listed in signoff/pending.
- ngspice 45 with OSDI, Magic and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout's Python module (`$PYTHON_EXE`) for the picture of the core. The
  floorplan reads the GDS with the klayout package from PyPI instead.
- Python 3 with venv. The Makefile makes .venv/ from PyPI with numpy, scipy,
  scikit-rf, matplotlib, Pillow, klayout and pytest, at the versions in
  requirements.txt.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: banks (leaf cells), stages, coil, line, driver, top |
| benches/ | ngspice decks: states, switching, power, one per stage and one for the lines |
| islaps/ | The reduction from ngspice results to the specification's figures, the cascade model, the datasheet and the floorplan |
| layout/ | The Magic script that draws the banks, and the script that draws their picture |
| crossings/ | Configuration of the crossings outside the locked corners |
| tests/ | Tests of the reduction, the model, the datasheet and the floorplan, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design notes, plan review and design failures |
