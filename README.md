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

The five switch banks are drawn and extracted, and every trace of the
floorplan is in the stage netlists. Every figure below is simulated on the
extracted banks, with the driver and pin buffers as the kit's transistors, by
`signoff sim` of one bench at one corner at a time at commit a71631a, or
predicted by the cascade model in the same way. Each is the worst of the five
corners typ, slow_hot, slow_cold, fast_cold and fast_cold_cap_low, unless a
row names one corner. The banks pass DRC and LVS. In CI, signoff/islaps.toml
ends in SIGNOFF OPEN, because the project's own rows on the band and on P1dB
and the rows of the state register, which is not built yet, are listed in
signoff/pending.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| RMS phase error over 32 states, 60 GHz | at most 8 deg | 5.73 deg (1.53 at typ) | slow_hot | extracted |
| RMS phase error, 10 mismatch samples | at most 8 deg | 1.56 deg | typ | extracted |
| 180 degree bit, 57 to 64 GHz | 174 to 186 deg | 180.8 to 183.0 deg | slow_cold, fast_cold_cap_low | extracted |
| Worst-state insertion loss, 60 GHz | at most 24 dB | 17.6 dB (15.1 at typ) | slow_hot | extracted |
| RMS gain error, 60 GHz | at most 2.5 dB | 2.02 dB | slow_cold | extracted |
| Input return loss, 57 to 64 GHz | at least 8 dB | 9.8 dB | slow_cold | extracted |
| Output return loss, 57 to 64 GHz | at least 8 dB | 8.7 dB | fast_cold | extracted |
| Static driver power | at most 50 nW | 27.1 nW | typ | extracted banks, driver from its schematic |
| Bit weight error at the pins, transient | at most 50 % | 20.5 % (10.6 at typ) | fast_cold_cap_low | extracted banks, driver from its schematic |
| Model against transistors | at most 1.5 deg | 0.005 deg | typ | model against extracted |
| RMS phase error predicted by the model | at most 8 deg | 5.73 deg | slow_hot | model |
| Worst-state loss predicted by the model | at most 24 dB | 17.6 dB | slow_hot | model |

The project's own rows, on the same runs:

| Row | Limit | Worst | Where | Met |
|---|---|---|---|---|
| RMS phase error, straps 1.5 times | at most 8 deg | 5.28 deg | slow_hot | yes |
| RMS phase error, 1 fF more on every bank port | at most 8 deg | 6.54 deg | slow_hot | yes |
| RMS phase error, 2 fF more on every bank port | at most 8 deg | 7.41 deg | slow_hot | yes |
| RMS phase error, worst point of 57 to 64 GHz | at most 10 deg | 13.88 deg (9.82 at typ) | fast_cold | no |
| RMS phase error, every coil 5 % low | at most 8 deg | 6.45 deg | slow_hot | yes |
| RMS phase error, every coil 5 % high | at most 8 deg | 5.77 deg | fast_cold | yes |
| Return loss, every coil 5 % low | at least 8 dB | 8.2 dB (output) | fast_cold_cap_low | yes |
| Return loss, every coil 5 % high | at least 8 dB | 8.2 dB (input) | slow_cold | yes |
| Least step from one state to the next, 60 GHz | above 0 deg | 6.13 deg | fast_cold_cap_low | yes |
| Input P1dB, word 0, 60 GHz | at least 10 dBm | 9.03 dBm | slow_hot | no |
| Model agreement, tight | at most 0.1 deg | 0.005 deg | typ | yes |
| Words still moving at the end of their hold | 0 | 0 | every corner | yes |

The bit weight error and the words still moving at every corner are from
`signoff run signoff/islaps.toml` in the CI run of commit 1debf4f on a clean
clone, which repeated every other figure of the table. The model agreement is a check of the
cascade: the model chains the same linear stage netlists that the whole
circuit holds, so it agrees to within numerical noise unless the chain itself
is wrong. What the model adds is interaction_deg, the RMS phase error of the
whole circuit less that of the isolated stage steps, which shows how much the
stages load one another (-1.2 to +2.5 degrees over the corners).

The stretch rows are missed: RMS phase error 5.73 degrees at 60 GHz against
5, over the band 13.88 against 8 and 9.82 at typical against 6, and the least
step between states over the band -7.44 degrees at fast_cold_cap_low against
more than zero. The worst loss meets its stretch row of 18 dB at 17.6 dB.
Noise figure equals the loss, since the RF path is passive, and is taken from
the model. The whole shifter, with its coils as one-turn loops and its lines,
takes 970 x 311 um (0.302 mm2) in the floorplan, with its longest junction
trace 31.0 um, and the five banks 4554 um2. The open items are listed in
signoff/pending. The datasheet, built by `make datasheet`, has every row with
its source, and its plots. The design notes have the per-corner figures,
each stage alone over the band, the floorplan, the cascade model, the
linearity and the planted faults.

![The five banks of the drawn core](doc/core.png)

The picture is drawn from the built GDS by layout/picture.py.

![Floorplan of the shifter](doc/floorplan.png)

The floorplan is drawn by `make floorplan`.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm ports, DC at vss |
| b0 .. b4 | input | Control word, b_k high selects the phase state of the bit of weight 11.25 x 2^k degrees |
| vdd | supply | Driver supply, 1.08 to 1.32 V |
| vss | ground | RF and driver ground |

## Commands

`make typ` runs the states bench at typical on the nominal circuit only, with
every parameter that a project row varies held at its nominal value, and
prints S21 phase, S21 gain, S11 and S22 against frequency for all 32 states.
A row missed at typical is reported by `signoff sim` but does not stop the
tables. The command fails unless all 32 Touchstone files were written, and
leaves them in the run's folder under build/typ/spec/states/.

`make test` draws the core, runs the tests of the reduction, the model, the
datasheet and the floorplan, applies each slip in tests/slips/ to a copy of the
project and fails unless a test catches it (`make slips`), checks the stage
netlists and the top level against the floorplan, then runs `signoff run` on
each configuration in signoff/ and prints the open items in signoff/pending.
CI (.ci/run) calls `make typ` and then `make test`, and prints its user,
system and wall time.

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
and the lines from the placement table at the top of islaps/floorplan.py,
prints every wire and loop with the area, and draws doc/floorplan.png. It reads
the stage netlists in circuits/, or in the folder given as
`FLOORPLAN_CIRCUITS`, whose coils take three pins (`coil a b vss`) and whose
junction traces, leads and straps are `wire` instances.
`python -m islaps.floorplan --check` fails on any wire or line whose written
length differs from the floorplan's path by more than 1 um, on any node whose
placed terminals, ports and junction points lie more than 1 um apart with no
wire between them, on loops closer than 10 um or over a bank or a line, and
on a wire that crosses a line, another wire or a loop that it does not end
on. It prints the area and the longest junction trace.

`make model` runs the model bench at typical. It simulates each stage alone in
both states and each line, cascades them in the order of the top level, and
prints every state's predicted lag and gain beside those of the whole circuit
as transistors.

`make p1db` runs the P1dB bench at one corner, typical unless `CORNER=name` is
given, into build/p1db/CORNER/ and prints the gain at each power step with the
figures. The bench drives word 0, which compressed first of the words checked,
with a 60 GHz tone from a 50 ohm source at -10, 8, 9.5 and 11 dBm of
available power. The input 1 dB compression point is interpolated between the
two steps around it, and the run fails when no step reaches 1 dB. CI runs the
bench at slow_hot only, for the row p1db (at least 10 dBm). `signoff sim` holds
that row at whichever corner it runs, so `make p1db` prints the figures and then
fails at any corner under 10 dBm.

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
| benches/ | ngspice decks: states, switching, power, P1dB, one per stage and one for the lines |
| islaps/ | The reduction from ngspice results to the specification's figures, the cascade model, the datasheet and the floorplan |
| layout/ | The Magic script that draws the banks, and the script that draws their picture |
| crossings/ | Configuration of the crossings outside the locked corners |
| tests/ | Tests of the reduction, the model, the datasheet and the floorplan, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design notes, plan review and design failures |
