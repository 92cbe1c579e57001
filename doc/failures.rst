Design failures
===============

Each entry is a failure met while building ISLAPS, with its cause and the fix.

Benches
-------

wrs2p wrote no file
  The first stage bench stopped with "No Rbase vector given". ngspice's
  ``wrs2p`` needs the reference impedance as a vector. Every S-parameter bench
  now has ``.csparam Rbase=50``.

Line sections undefined
  The line model computed its section count with ``round``, which ngspice's
  parameter expressions lack, so every parameter after it was undefined. It now
  uses ``floor(length/50+0.5)``.

Negative static power
  The first power run read -81 nW for one word. The supply current rang from
  sample to sample with the trapezoidal integrator, at plus and minus 4 uA,
  long after the gates had settled. The power bench now integrates with
  ``method=gear``, and the least word then read 2.5 nW.

Port named gnd
  The first ground return of bank180 was a port named ``gnd``. ngspice merges
  any node of that name with ground, subcircuit ports included, and says
  nothing, so the 13 pH strap was shorted and the step read 177.5 degrees
  whatever the strap. The returns are now named ``gnd1`` and ``gnd2``.

Tables of make typ never printed
  On a clean clone ``make typ`` stopped at the exit status of ``signoff sim``,
  which is 1 whenever a row misses at typical (the band rows do), so the
  tables were never printed. It also simulated the five variants of the
  project's rows with ``at``. It now holds each varied parameter at its
  nominal value with ``--at``, so one run remains, and the reader of the 32
  state files decides. It prints the tables when all 32 are there and fails
  otherwise.

Tone windows with the step left free
  With the tone gated on and no step limit, ngspice took 2 ps steps in the
  window and the fitted phase of word 0 was 63 degrees off the run held to
  0.5 ps. The charges that the tone moves are far below ``chgtol``
  (1e-14 C), so truncation error never limits the step. A lower ``chgtol``
  left 13 degrees, and ``trtol=1`` with it 3 degrees. A capacitor driven at
  300 GHz in the windows held the step through its own truncation error, but
  30 percent of the steps were rejected. The bench now sets
  ``nostepsizelimit`` between the windows, which ngspice reads again at every
  resume, and stops on the corners of the gate pulse.

Resume after the last window
  In a trial deck the stop-and-resume loop resumed once more after the run
  had reached its end, and ngspice then started the whole transient again
  (``Note: run starting``). The switching bench resumes once to the end after
  its last stop.

Gates judged through the tone window
  A first trial of the gate reduction judged the gates up to the end of each
  hold, on a typical run of the new switching bench, and no word settled. The gates of stage180
  follow the tone by about 20 mV inside the window. They are now judged from
  the pin edge to the start of the window, and a gate still more than 30 mV
  away there counts the whole hold.
Every node saved in the P1dB bench
  The first P1dB run saved every node and wrote 164 MB for one 2 ns power
  step, most of it the kit's buffers and the extracted banks' inner nets. The
  deck now saves the source, rf_out and the switch terminals at the stage
  level, and the reduction fails on an off switch whose terminals are not
  saved.

Tone read low after linearize
  The first P1dB runs read the source 0.02 dB below the power set at every
  step, and the reduction refused them. ``linearize`` interpolates in straight
  lines between the simulator's time points, a 32nd of a period apart, which
  loses about 0.2 percent of a 60 GHz tone's amplitude. The deck now writes
  the simulator's own points, and the reduction fits the tone with its low
  harmonics at those points.

180 degree stage
----------------

Switched-element T
  Switches across the series capacitors of a T, with a switched shunt coil,
  never matched, and lost 4.6 to 8 dB. Each floating switch hangs about
  0.7 fF/um of junction capacitance on the middle node, and the two states then
  need contradictory shunt values. Replaced by two Pi branches selected by
  series switches.

Grounding switches on the plane of symmetry
  Two branches with switches at their midpoints gave a step of 0 or 360
  degrees whenever they were matched, because a switch on the plane of
  symmetry can't change the odd mode. Dropped.

Branch selection without port coils
  With 57.6 um selector switches the junctions on each port could not be
  matched, and the sizing shrank the switches to 16 um at 10 dB loss. A shunt
  coil on each port now tunes out the junctions and the idle branch.

Wire inductance added to the first cut
  With the 6.6 pH leads and 13 pH straps the step moved to 186.5 degrees at
  typical and the band match fell to 12.5 dB. The five values were re-tuned
  with all four corners in the objective.

Small bits
----------

Series bypass T
  A bypass switch across the coil arms of a T, on in the reference state,
  puts Ron in parallel with an arm of about 20 ohm, and its reactance moves
  the step by 1.5 to 2.5 degrees between corners. Its 15 fF of junction
  capacitance per port also limited the match to 10 dB. Replaced by switched
  shunt nodes in two T sections.

One switched T for 22.5 degrees
  A single T with only its shunt switched can't be matched better than about
  -14 dB in both states for a 22.5 degree step. Two switched nodes in cascade
  cancel their reflections, so each small bit is two T sections.

Switched capacitor seen through the off switch
  Without a drain coil the off capacitance kept most of the switched MIM in
  the reference state, so the MIM grew until x = w Ron C reached 0.15 to 0.2.
  A coil from each switch drain to vss now resonates the off drain node, so
  the MIM floats in the reference state.

Drain coil tuned to the wrong capacitance
  The first drain coil was tuned to the switch's own shunt capacitance (15 fF)
  and not to the whole drain node (25 fF), and the 22.5 degree step came out
  at 15 degrees. Re-tuned to the whole node.

Switch data off by 0.4 degree
  Switch Y-parameters taken with 2 um fingers and a 5 um gate resistor put the
  sizing model 0.4 degree away from ngspice. Taken again at the exact width,
  finger count and gate resistor, the model agrees within 0.05 degree.

Switching bench held b4 wrongly
  The first switching run gave a settle time of 3.7 ns. The pin waveform of b4
  dropped at the end of word 16 and ramped back over the whole of word 31, so
  the 180 degree bit left its phase state half-way through that word. b4 now
  stays high through words 16 and 31, and the settle time read 1.9 ns.

90 degree stage
---------------

The first cut took its Pi capacitance from the off shunt branches, each a
282 pH coil in series with an off switch. That branch sits close to series
resonance, so 1 fF on a tap node moved the step by about 6 degrees, and the
step spread from 81.8 to 104.6 degrees over the band. Three reworks followed,
each sized on ngspice runs of the stage alone at typical, with 6.6 pH leads,
13 pH ground straps and the 18.9 um2 of gate that the worst word leaves to
this stage. The aims were at most 2 degrees for 1 fF on every bank port and
84 to 96 degrees over the band.

Fixed Pi capacitors, switched shunt coils
  MIM capacitors hold the Pi capacitance in both states, and in the reference
  state a shunt switch grounds a coil that resonates them. The off switch
  (about 25 fF) in series with its 179 pH coil is again near resonance. Each
  tap node moved the step by 1.31 degrees per fF (2.79 for all four ports),
  the band was 82.9 to 97.5 degrees and the match 17.2 dB. Missed.

Drain coil on each tap (kept)
  A coil from each tap to vss resonates the off switch, so the branch is
  nearly open in the phase state and a tap femtofarad acts like one on the
  Pi node. 1 fF on every bank port moved the step by 1.5 degrees on the
  schematic and 1.95 degrees on the extracted bank after retuning. The band
  was 83.1 to 98.9 degrees on the schematic and is 80.3 to 108.0 degrees on
  the extracted bank, because the switch resistance (648 ohm um at typical)
  lowers the Q of the reference-state resonators, and with it the rising lag
  that should cancel the Pi's own slope. A sizing search over every element
  on a lumped model of the switch, with up to three times the gate area,
  found no point with less than about 14 degrees of spread. The band aim is
  missed, the sensitivity aim is met, and the reference state loses 3.0 dB
  against 1.6 dB.

Series capacitor in the bypass
  An 87 fF MIM with a 20 pH coil in series with the bypass switch makes the
  reference state lead at low frequency, and the step then held 84.1 to 95.9
  degrees with 1.6 degrees per fF. The reference state lost 6.1 dB and
  matched only 13.6 dB, and a 5.3 dB loss step alone would spend 2.65 dB of
  RMS gain error against 2.5. Dropped.

Drawn core
----------

No resistor found by LVS
  Magic writes an rppd without the EXTBlock layer (111/0), and the extraction
  then sees plain poly. The kit's DRC does not flag it. Every resistor body
  and its heads, 0.18 um beyond the poly, now go into the cell's
  MASKHINTS_EXTBLOCK property, which Magic writes as that layer.

Switch drain to source capacitance doubled
  With its default vias the nmos generator puts Metal2 on every stripe, and
  the 57.6 um switches of bank180 extracted 18.7 fF from drain to source.
  The stripes are now joined by 0.5 um Metal2 bands instead, which brought it
  to about 10 fF. The shunt switches of the small banks keep the drain vias
  in the north half and the source vias in the south half for the same
  reason.

MIM top plate left open
  Below a side of 1.54 um the MIM generator draws no Vmim cut, and the top
  plate of the 1.15 um drain capacitors was left floating with no DRC error.
  The small capacitors are drawn with cap_surround 0.

Rule violations on the first builds
  An rppd end pad alone is 0.133 um2 of Metal2, under M2.d, so every pad that
  takes a via gets a patch. TopMetal1 plates 1.61 and 1.635 um apart broke
  TM1.b (1.64 um), the second because Magic rounds the plates of a MIM cell
  that is an odd number of grid steps wide. A gate connection landing between two
  tabs of the gate bar left a Metal2 notch (M2.b).

Unused resistor pad under M2.d
  The lower pad of each DC return resistor ties to its guard ring on Metal1
  and takes no via, so it had no patch and broke M2.d in every bank. Every
  pad gets its patch now, used or not.

Bypass gate resistor in the gate strips
  The resize test with every size 30 percent smaller made bank90's nodes so
  narrow that its bypass gate resistor, which lies across the bank, ran into
  the gate resistor strips (Act.b, Cnt.b, M1.b). The nodes now move apart
  until the resistor keeps 0.5 um from the strips.

First build of the redrawn bank90
  Where the tap riser stands on its own band, its Metal3 ended at the band's
  edge and left 0.06 um of the Via3 above it uncovered (V3.c1). The shunt gate
  connection landed between two tabs of the gate bar, as in the first builds,
  and left a notch (M2.b). The riser's Metal3 now covers the Via3, and the gate
  connection moves down to the nearest tab.

Tap trace down to its MIM
  The redrawn bank90 first placed each tap MIM under its shunt switch, with a
  TopMetal1 trace down from the tap riser at mid-height. The trace's fringe to
  the substrate and to the ground strap put 27.4 fF of wiring on each tap,
  1.2 fF more than now. The MIM sits beside the riser on the tap port's own
  TopMetal1, which costs 100 um2 of area.

Stale GDS after a script error
  Magic waits at its prompt after a Tcl error and exits with 0 once its input
  closes, so ``make layout`` passed on the GDS of the previous build when the
  script stopped on a schematic with a missing instance. The rule now removes
  the old GDS first and fails on an ``Error`` line in the log.

Steps moved by the extraction
  The extracted banks carry far more than the 2 to 3 fF a node that the
  schematics estimated, mostly inside the switch cells: 10 fF from tap to
  ground in bank90's shunt switches and 4 to 6 fF from drain to ground in
  the small banks. stage90 stepped 138.8 degrees at typical before it was
  retuned. Its Pi capacitors were cut from 38 to 25 fF and every coil of
  every stage was retuned on the extracted banks at the five corners.

Stage match after extraction
  stage180 and stage90 no longer reach the -20 dB stage match of the plan on
  the extracted banks. Retuning the coils left stage180 at 15.5 dB and
  stage90 at 17.6 dB at 60 GHz at typical. stage90 gave up 1.3 dB of
  this to bring its step movement for 1 fF on every bank port under 2 degrees. A trial that also resized the two
  MIMs of bank180 gained 0.3 dB, so they were left as drawn. Centring the
  180 degree step a degree low, for margin at the top of the band, cost
  stage180 another 0.7 dB. The extra drain to source and drain to gate coupling of the drawn
  switches is what the coils can't cancel in both states at once. The port
  return loss of the cascade still holds 8.7 dB or more.

Band and tolerances
-------------------

The aims of this rework were every drain and reference-state resonance outside
57 to 64 GHz, each plain bit rising no faster than 1.25 times a delay line,
and rows on the band (10 degrees at every corner), on every coil 5 percent
low and high, and on 2 fF more on every bank port. Each attempt was sized on
our nodal design model of the stages (the extracted bank Y-matrices or the
schematic devices, with the coil, wire and line models of the circuits), which
agrees with ngspice to within 0.05 degree on the RMS phase error.

The drawn core under the new coil model
  Q of 15 at 27 C with the top metal's temperature coefficient, the loops'
  end capacitance (4 to 14 fF an end) and the floorplan's leads detuned every
  resonator of the previous design. stage90 stepped 146 degrees at typical
  and its phase state lost 18 dB. Every stage had to be resized, not only
  retuned.

Attempt 1: drain resonances below the band
  The small bits' drain coils were made larger, so that their resonances
  fell to 35 to 47 GHz, and stage90 became a switched-capacitor Pi. The small
  steps came out flat over the band at typical (11.49, 11.45 and 11.52
  degrees at 57, 60 and 64 GHz for stage11), but far from resonance nothing
  offsets the switch corner against the capacitor corner, and the steps moved
  by 10 to 13 percent between corners. The RMS phase error reached 14.5
  degrees at slow_hot. Missed.

Attempt 2: sizes weighted for the corner spread
  The same topologies, with each bit sized to least spread over the corners
  rather than least error at typical. The spread fell to 6 to 7 percent, but
  the steps fell with frequency again, and the RMS phase error was 7.3
  degrees at slow_hot, 10.2 on the 1 fF row, with 7.6 dB return loss. Missed.

Attempt 3: the whole shifter tuned at once
  Every coil and MIM of every stage was tuned in turn against the figures of
  the whole cascade at the five corners, with the locked rows and the
  existing long-strap and 1 fF rows as hard bounds and the band, coil and
  2 fF rows as the aim. The switched-capacitor stage90 could not meet the
  1 fF row below 7.8 degrees and left the band at 19 degrees; the resonated
  Pi of the present bank90 (bypass, fixed Pi MIMs and switched shunt coils)
  was better on every figure and was drawn. On the schematic the best point
  gave 6.5 degrees at 60 GHz, 16.8 at the worst point of the band, 8.2 with
  the coil tolerance and 8.0 dB return loss with it.

  The extracted banks then stepped 7 to 9 percent less than the schematic
  banks (10.6 degrees RMS at slow_hot before retuning), so every coil was
  retuned on the extracted banks against the floorplan's leads, in three
  sweeps over the stages. The result is the present design. The locked rows
  and the long-strap, 1 and 2 fF rows are met at every corner. The band row,
  the RMS phase error with every coil 5 percent high and three of the four
  return-loss rows with the coil tolerance are not, and their figures are in
  the design notes and in signoff/pending.

What limits the band
  The small bits are limited by the switch's R_on C_off (x = w R_on C of
  0.15 to 0.26 at 60 GHz) and by the capacitor corner: a drain resonance
  close enough to the band to cancel the corners makes the step fall with
  frequency, and one far below it leaves the corners uncancelled. The coil
  ends add 4 to 14 fF at every node, so a resonance placed near the band
  moves with every coil tolerance. stage90's reference state is a resonator
  whose Q is set by the shunt switch's R_on against the shunt coil; its lag
  rises through the band more slowly than the Pi's, and the step spreads
  from 79.8 to 106.7 degrees at typical, 2.6 times as fast as a delay line.
  stage45 falls from 51.2 degrees at 57 GHz to 44.6 at 64 GHz, so its low
  band edge sits above the 48.8 degrees that the aim allows.

Words still moving at the slow corners
  With the switching bench judging each word against its small-signal lag,
  4 words at slow_cold and 2 at slow_hot were still more than 1 degree away
  at the end of their 4 ns hold (up to 4.1 degrees for the return to word
  0). The resized banks put 200 to 400 fF of gate on some lines, and an
  inv_1 at ss, 1.08 V and -40 C adds its own resistance to that of the rppd
  gate resistors, which were sized for 0.5 ns alone. The driver now uses
  inv_4, and the slowest word at slow_cold settles in 2.9 ns (0.63 degree
  from its small-signal lag at the end of its hold). The static power at
  typical rose from 23.2 to 24.9 nW.

The shifter as floorplanned
---------------------------

The aims of this rework were every trace of the floorplan in the stage
netlists, loops placed by hand near their junctions, no drain resonance
between 48 and 74 GHz, stage90's reference-state resonance near 60.4 GHz
with its step in 84.4 to 97.5 degrees, and monotonic states. We tuned on our
nodal design model of the stages, which reads the stage netlists and agrees
with the states bench within 0.02 degree, and checked each result with
``signoff sim``.

The landed coils with every trace
  With the junction traces of the first hand placement in the netlists and
  the wires taken from their cross-section, the landed coils gave 5.81
  degrees RMS at typical (states bench) and 12.0 at fast_cold (our model),
  and 17.9 to 22.3 degrees at the worst point of the band. A trace of 20 um
  is 8 pH in series with its coil and 2 fF at the junction, and the old wire
  model (0.33 pH/um) was 21 percent below its TopMetal1 cross-section. Every coil was retuned on
  the whole.

Wires and line without a cross-section
  The wire model named no metal, width or height, and the floorplan cut the
  Metal1 plane within 14 um of the axis, so its 8 um TopMetal2 line was about
  70 ohm while circuits/line.sp modelled 50. The plane now stays under every
  line and wire, the line is drawn 17.4 um wide for 50 ohm, and both take
  their values from Hammerstad and Jensen's formulas in coil.sp.

Outer arms of stage11
  In the retune, stage11's outer coils fell to the lower bound of the search
  (8 pH), because the traces from the line to the coil and from the coil to
  the junction already carried most of the arm. Each arm is now its trace
  alone, 66.7 um and 28 pH, and stage11 has three loops instead of five.

A tap resonance inside the window
  The first retune put stage90's tap resonance at 73 GHz at slow_hot, inside
  the 48 to 74 GHz window, while it sat near 88 GHz at typical. The search
  then held the tap susceptance inductive at 76 GHz and every small-bit
  drain node capacitive at 46 GHz, at every corner, and the tap resonance
  moved above 85 GHz.

Loops that grew into each other
  Placing the loops for one set of coils and retuning afterwards grew some
  of them by up to 15 percent, and the floorplan check found rings 6 um
  apart and keep-outs over the lines. The loops were pushed apart and the
  stages slid apart, and the floorplan grew from 0.295 to 0.302 mm2.

Attempt 4 on the band: stage90 centred
  stage90's reference-state resonance was centred at 60.9 GHz (66 before),
  its Pi capacitors grew from 18.4 to 42.5 fF and its shunt switches from 90
  to 115 um, and every coil was retuned with its traces. A search on the
  model over the Pi capacitor, both switch widths and the three coils, with
  the tap resonance above 74 GHz and the stage match at 19 dB, found no point
  under about 22 degrees of spread: the phase state rises 5.4 degrees per GHz
  because the light inductive shunt branch still takes part of the Pi's
  capacitance. The step spreads 81.5 to 106.2 degrees at typical (79.8 to
  106.7 before), and the band row misses at slow_cold (11.39 degrees) and
  fast_cold (13.88). The rows stay in signoff/pending.

Lines read as whole numbers
  The model read each line's length with int(), and its tests held the lines
  at their old lengths. Lines now take any length, so both read the top
  level, and a test holds the line bench to the lengths of the top level.
