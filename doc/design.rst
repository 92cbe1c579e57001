Design notes
============

ISLAPS is a cascade of five switched stages between two 50 ohm ports. Each
stage has a reference state and a phase state, and bit k puts its stage in the
phase state when its pin b_k is high. The phase state lags the reference state
by 11.25 x 2^k degrees at 60 GHz. The RF path has no DC current, and each RF
node reaches vss through a coil or an rppd resistor of about 10 kohm.

RMS phase error
---------------

We take the RMS phase error at 60 GHz over states 1 to 31 against their
nominal lags of n x 11.25 degrees. State 0 is the reference, and no common
offset is removed. With p_n the phase of S21 in state n, the relative phase of
state n is d_n = p_0 - p_n wrapped into [0, 360) degrees, and its error is
e_n = d_n - 11.25 n wrapped into (-180, 180]. The RMS phase error is the
square root of the mean of e_n squared over the 31 states. The band figure
applies the same definition at every point of 57 to 64 GHz, and the worst
point is reported.

Bit order
---------

The order is 180, 11.25, 45, 22.5, 90 degrees from rf_in to rf_out, joined by
lumped 50 ohm lines. The lines are as long as the floorplan needs. In its
demonstration placement they are 50 um at the ports, 100 um from stage180 to
stage11 and 150 um between the others, all multiples of the 50 um that
circuits/line.sp builds.

stage180 is now the worst matched stage (14.4 dB at 60 GHz at typical) with
stage90 (14.5 dB), so the old reason for putting it at the input, that it was
matched in both states, no longer holds. We rechecked the order by count. With
the coils of commit 96b724a and the floorplan's leads, we scored all 120
orders of the five stages on the extracted banks with our nodal design model,
a script outside the project that agrees with ngspice within 0.05 degree on
the RMS phase error at 60 GHz. The score weighs the figures that the coils
were tuned to: the worst RMS phase error at 60 GHz, the long-strap and 1 fF
rows, the return losses, the band and the coil tolerances. The present order
ranks third. The two ahead of it (stage22, stage180, stage45, stage11,
stage90, and stage22, stage90, stage45, stage11, stage180) score within 3
percent of it, miss the band and coil rows by as much, and would need a new
floorplan, so we kept the present order. The scan favours the present order,
because the coils were not retuned for the others. The two smallest bits sit
between larger stages, as in "60 GHz 5-bit digital controlled phase shifter
in a digital 40 nm CMOS technology without ultra-thick metals" (section on the
5-bit phase shifter with a hybrid 180 degree stage).

Coils, wires and lines
----------------------

Each coil (circuits/coil.sp) is a one-turn TopMetal2 loop, 3 um wide. Its
series resistance gives Q = 15 at 60 GHz and 27 C and follows the temperature
coefficient of TopMetal2's sheet resistance, 3800 ppm/K (TC1RSTM2, SG13G2
Process Specification, section 2.13), so at 85 C a coil loses 22 percent more
than at 27 C. Its radius comes from L = mu0 r (ln(8 r / a) - 2) with
a = 1.34 um, found by fixed-point steps in the subcircuit, and half of the
loop's capacitance to the substrate, 0.087 fF per um of length, sits at each
end: 4.4 fF at each end of a 52 pH coil and 14 fF for 240 pH. ``coil_scale``
multiplies the inductance and the resistance of every coil together.

Leads and straps are ``wire`` instances on TopMetal1: 0.33 pH/um, Q = 15 at
27 C with TC1RSTM1 (3700 ppm/K), and 0.049 fF/um at each end. Every length is
taken from the floorplan (below). A line (circuits/line.sp) is a chain of
50 um T sections of 8.25 pH, 6.65 fF and 8.25 pH. The subcircuit builds 50 to
400 um in steps of 50 um, and any other length fails the simulation with a
device whose model does not exist, so a line can't silently come out short.

Stages
------

Each stage is a bank (the leaf cell that is drawn, with the switches, their
rppd gate resistors and the MIM capacitors) surrounded by coils. Every coil
value below was tuned on the extracted banks at the five corners with the
coil model above, with every coil 5 percent low and high, with 1 and 2 fF more
on every bank port and with the straps 1.5 times as long.

stage180
  The hybrid stage. Two branches run between the ports, each selected by a
  57.6 um series switch at each end. The phase state takes a low-pass Pi
  (25 fF MIM plus the switch junctions and the coil ends at each node,
  128.5 pH series coil). The reference state takes a high-pass Pi (46 fF
  series MIM, 93.9 and 99.0 pH shunt coils). A 129 and a 142 pH shunt coil
  on the ports tune out the junctions and the idle branch. The two Pi
  sections have opposite phase slopes, so the 180 degree step stays within
  177.5 to 178.9 degrees over the band at typical. Both states hold the same
  switch area on, so they lose alike.

stage90
  A resonated low-pass Pi. In the phase state every switch is off and the Pi
  is the 109.6 pH series coil with 18 fF MIMs, the bypass and shunt switch
  junctions, the extracted wiring and the coil ends. In the reference state a
  32.5 um bypass switch shorts the series coil, and a 90 um shunt switch at
  each end grounds the junction of a 109.4 pH shunt coil and an 81.6 pH drain
  coil, so the shunt coil resonates the Pi node near 66 GHz, above the band,
  and the bypass carries the signal. In the phase state the two coils in
  series with the off shunt switch form a light inductive shunt whose tap
  resonance sits near 83 GHz. The shunt switch is wide (7.2 ohm on) because
  the reference-state resonator loses its Q through it. The reference state
  rises through the band more slowly than the phase state, so the step
  spreads from 79.8 to 106.7 degrees over the band at typical, outside the
  84.4 to 97.5 degrees that 1.25 times a delay line allows (see the open
  points).

stage45, stage22, stage11
  Low-pass T sections in cascade: two for the 22.5 and 11.25 degree bits,
  three for the 45 degree bit. Each shunt node carries a fixed MIM and a
  switched MIM that reaches ground through a switch on in the phase state. A
  coil from each switch drain to vss resonates the off drain node well below
  the band (about 35 GHz for stage11, 45 GHz for stage22, 43 to 47 GHz for
  stage45 at typical, estimated from the extracted drain capacitance at
  60 GHz). Above that resonance the drain node is capacitive, so the
  switched MIM is partly floated in the reference state. The floated part
  grows slowly with frequency, and the steps fall gently through the band
  (stage11 from 11.34 degrees at 57 GHz to 10.96 at 64 GHz at typical).
  With the drain resonances inside the band, as in the previous design,
  the same bit fell from 14.1 to 9.4 degrees.

The resonance frequencies above are estimates from the capacitance of the
extracted node at 60 GHz and the coil with its lead. No bench sweeps outside
57 to 64 GHz.

Driver and gate bias
--------------------

Each pin drives an sg13g2_inv_4 giving g_n, and a second inv_4 gives g.
Every switch gate is fed through its own rppd resistor of 3.6 to 10.3 kohm,
sized for a gate time constant of about 0.5 ns at typical (0.49 ns in the
small banks, 0.51 and 0.52 ns in bank90). Some lines carry 200 to 400 fF of
gate, and an inv_1 at slow_cold added enough resistance to leave words moving
after their 4 ns hold (see the design failures), so the driver uses inv_4.

Only tunnelling current flows into the gates. The switch gate area held on is
the same in both states of stage180 (15.0 um2), 27.6 um2 in the reference
state of stage90, and 13.7, 10.4 and 7.8 um2 in the phase states of the 45,
22.5 and 11.25 degree bits. The largest word is 7 (b2, b1 and b0 high), with
74.5 um2 on, more than the 55 um2 of the plan, because the redrawn banks need
wider switches. It draws 24.9 nW at typical against the limit of 50 nW.

Drawn core
----------

The five banks are drawn by one Magic script, layout/banks.tcl, from the kit's
generators for sg13_lv_nmos, rppd and cap_cmim. ``make layout`` writes their
GDS into build/layout/, and ``make extract`` runs DRC, LVS in netgen, the
capacitance extraction and the states bench on the extracted banks through
``signoff run signoff/core.toml``. signoff/islaps.toml simulates the same
extracted banks.

The script takes every device size from the instance lines of
circuits/bankNN.sp: MIM sides, switch width and finger count, and resistor
length. Placement follows from the sizes, so a new size in a schematic is a
new layout after ``make layout``, and the two can't drift apart. The script
stops on a missing instance, a MIM side off the 10 nm grid or under MIM.a and
MIM.f, a finger width off the grid, mirrored devices of different sizes, an
even finger count for bank90's bypass, which would give in one stripe more
than out, and a bank90 finger under 1.5 um, too short for its two bands.
The sizes were moved by 30 percent both ways once, and DRC and LVS still
passed. bank90 was moved the same way when it was redrawn, with odd and even
shunt finger counts and with and without its tap MIMs. The tap MIMs went no
lower than 1.15 um, the smallest square side that MIM.a and MIM.f allow.

Each shunt node of bank45, bank22 and bank11 is a column that is
symmetric about its own axis. From the top it holds the fixed MIM, the series
MIM, the switch and the drain MIM, with the n port above it and the x port
below it on TopMetal1. The fixed MIM returns to ground through a Metal5 leg on
each side of the column. The DC return resistor stands on one side of the
column and the gate resistor on the other. A mirrored node is drawn with the
same numbers in a mirrored frame, its kit devices flipped, so the extracted
capacitances of a mirrored pair agree within 0.02 fF. bank45's middle node
sits on the bank's axis. In the small banks every switch source and MIM bottom
plate returns through one Metal5 bar to gnd_rf, which leaves at the bottom
centre.

bank90 has its bypass on the axis and a Pi capacitor on each side of it under
the top edge, where in and out leave on TopMetal1. Each shunt switch stands
outside its Pi capacitor. Both switches are turned by 90 degrees, so their
stripes run across the bank and two vertical Metal2 bands join them, the
ground band inside and the tap band outside. The ground band is strapped to
Metal5 over its whole length. That Metal5 joins the Pi capacitor's bottom
plate and runs down to a foot under the switch, which reaches gnd1 or gnd2 at
the outer corner. The tap band rises to TopMetal1 only at mid-height, where
the tap leaves at the side, and the tap MIM sits beside that riser when the
schematic holds it. The tap takes the odd stripes, never more than the even
ones. The bypass gate resistor hangs under the bypass on the axis, and each
shunt gate resistor under its Pi capacitor. The two halves are drawn with the
same numbers in mirrored frames, so in and out extract within 0.02 fF of each
other, and tap_in and tap_out, gnd1 and gnd2 alike.

The switch bodies and resistor guard rings are tied to vss inside every bank.

.. list-table::
   :header-rows: 1

   * - Bank
     - Size (um)
     - Area (um2)
     - Ports at the edge
   * - bank180
     - 44.4 x 23.4
     - 1039
     - in, out at the sides; a1, a2, gnd1, gnd2, vss at the bottom; b1, b2, g, g_n at the top
   * - bank90
     - 24.2 x 32.0
     - 773
     - in, out at the top; tap_in, tap_out at the sides; gnd1, gnd2, g, g_n, vss at the bottom
   * - bank45
     - 48.7 x 23.1
     - 1123
     - n1 to n3 at the top; x1 to x3, gnd_rf, g, g_n, vss at the bottom
   * - bank22
     - 34.8 x 23.1
     - 803
     - as bank45, with two nodes
   * - bank11
     - 30.8 x 24.1
     - 740
     - as bank45, with two nodes

The banks take 4479 um2, as ``signoff run signoff/core.toml`` measures them
at commit 96b724a. The sizes are the outlines that ``make floorplan`` reads from
the GDS. RF ports are on TopMetal1 and ground returns on Metal5.
doc/core.png is drawn from the built GDS by layout/picture.py.

.. image:: core.png

The extraction puts more capacitance on the RF nodes than the 2 to 3 fF a node
that the first schematics estimated. Most of it is inside the switch cells,
whose interleaved Metal1 stripes couple drain to source. Summed over every
capacitor that touches the port in the extracted netlists of
``signoff run signoff/core.toml`` (which also counts a capacitor between two
ports on both), the banks carry:

.. list-table::
   :header-rows: 1

   * - Bank
     - Extracted wiring capacitance per port (fF)
   * - bank11
     - n1 2.79, n2 2.79; x1 11.84, x2 11.84
   * - bank22
     - n1 2.94, n2 2.94; x1 14.16, x2 14.16
   * - bank45
     - n1, n2, n3 2.94 each; x1 12.90, x2 12.99, x3 12.90
   * - bank90
     - in 9.91, out 9.89; tap_in 20.89, tap_out 20.89
   * - bank180
     - in 32.92, out 32.97; a1 17.27, a2 17.28; b1 16.95, b2 18.00

Mirrored nodes carry the same wiring to within 0.1 fF: each node has its own
DC return, bank45's middle node sits on the axis, and the mirrored frames use
the same numbers. b2 of bank180 carries the bottom plate of the series MIM,
1 fF more than b1, and its shunt coil differs from b1's to match.

Wire inductance
~~~~~~~~~~~~~~~

Magic extracts no inductance, so the inductance of the wiring around a bank
would be in no netlist. Every stage carries it as ``wire`` instances, which
stay in the extracted runs: the junction traces between coil terminals, the
leads from the bank ports and the ground straps. Each length is the wire's
path in the floorplan (below), plus the routed length inside the bank from a
port to the nearest transistor or MIM of its net. ``make floorplan`` prints
every length beside the one in the netlist.

Each small bank has one ground port, gnd_rf, which carries the currents of all
its shunt branches, so one strap models it. The strap lengths are written as
``L*strap``, where ``strap`` is 1 by default. The project's own row
rms_phase_error_long_straps runs the 32 states at every corner with every
strap 1.5 times its floorplan length. Note that a port must never be named
``gnd``, which ngspice merges with ground.

Floorplan
~~~~~~~~~

The floorplan is placed by hand from a table at the top of
islaps/floorplan.py. For each stage the table gives its origin on the
shifter, the centre, rotation and mirroring of the bank, the centre of each
loop and the direction its terminals face, keyed by the coil's instance name,
the points of named junctions, keyed by netlist node, and waypoints for a wire
that does not run straight. For the top level it gives rf_in, rf_out and the
waypoints of the lines. Outlines, port positions and the routed lengths
inside the banks come from the bank GDS, read with KLayout.

Each coil is a one-turn TopMetal2 loop, 3 um wide, whose mean radius r comes
from its inductance by the fixed-point steps of circuits/coil.sp, so the
inductance includes the stubs. Two 3 um stubs, 6 um apart, run from the ring
to the edge of the keep-out at r + 11.5 um, where the terminals sit 4.5 um
either side of the facing direction. Seen along the facing, pin a is on the
left and pin b on the right, unless the table swaps them. The Metal1 plane
fills the floorplan except under the keep-outs and the banks, so a coil pin
on vss lands on the plane with no wire.

A node of a stage netlist is placed by a junction point of the table, a bank
port or a coil terminal. Each ``wire`` runs straight between its two nodes or
through its waypoints. A strap runs from its bank port to the nearest edge of
the plane, which comes up to the outline, so it is its length inside the bank
unless the table routes it. ``python -m islaps.floorplan --check``, part of
``make test``, fails on any of these:

- A wire or a line whose written length differs from the floorplan by more
  than 1 um.
- A wire whose node has no position.
- Two placed things on one node more than 1 um apart, which is a trace that
  the netlist lacks.
- A coil terminal, bank port or junction point that no wire, stage pin or
  other placed thing joins.
- Two rings closer than 10 um, or a keep-out over a bank outline or a line.
- A strap whose length is not written as ``N*strap``, or another wire whose
  length is.

A missing GDS, label or netlist stops the check with an error, which fails
``make test`` as well.

.. image:: floorplan.png

The first table places the coils by hand near their junctions, with the coil
values above, to show the table and the check at work. The stages were not
retuned for it. Every trace that it needs is a ``wire`` of its stage netlist
between nodes of its own (``Xtrace_j1_XLs1`` joins junction j1 to the
terminal of XLs1), and the check passes. The shifter is 1051 x 291 um,
0.306 mm2 with 10 um of ground plane beyond every keep-out, against 4479 um2
of banks. The longest junction trace is 31.6 um, from the input of stage90 to
its shunt coil, and the traces between the two 240 pH loops of stage45 and
its middle junction are 20.1 um each. The longest lead is 50.9 um, from x1
and x3 of stage45 to their drain coils. Neighbouring stages sit at different
heights, so three lines take a jog. In stage90 the trace from each tap to
its shunt coil crosses the line, which the check does not look at.

Extraction margin
~~~~~~~~~~~~~~~~~

The stage netlists put ``bank_load`` fF on every bank port, 0 by default. The
project's own rows rms_phase_error_bank_load and rms_phase_error_bank_load_2
run the 32 states at every corner with 1 and 2 fF more on every bank port at
once. rms_phase_error_coil_low and rms_phase_error_coil_high, with the four
return-loss rows beside them, run every coil 5 percent low and high, as an EM
model may place it.

Results
-------

All figures below come from ``signoff run signoff/islaps.toml`` in ``make
test`` at commit 96b724a, on the extracted banks with the driver and the pin
buffers as the kit's transistors. The states rows of ``signoff run
signoff/core.toml`` in the same run are equal to these.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_cold_cap_low
   * - RMS phase error (deg)
     - 8
     - 2.46
     - 5.92
     - 1.95
     - 6.55
     - 4.67
   * - 180 degree bit over the band (deg)
     - 174 to 186
     - 176.6 to 178.6
     - 176.1 to 177.8
     - 176.9 to 179.8
     - 177.2 to 179.9
     - 176.0 to 178.3
   * - Worst-state loss (dB)
     - 24
     - 15.19
     - 17.74
     - 15.75
     - 13.23
     - 11.75
   * - RMS gain error (dB)
     - 2.5
     - 1.54
     - 1.69
     - 2.16
     - 1.65
     - 1.20
   * - Input return loss (dB)
     - 8
     - 13.2
     - 12.7
     - 10.0
     - 12.1
     - 9.5
   * - Output return loss (dB)
     - 8
     - 12.1
     - 11.3
     - 12.4
     - 12.1
     - 8.8
   * - Bit weight error, transient (%)
     - 50
     - 7.7
     - 16.3
     - 8.5
     - 15.3
     - 9.5
   * - RMS phase error, straps 1.5 times (deg)
     - 8
     - 1.75
     - 6.40
     - 2.19
     - 5.50
     - 3.53
   * - RMS phase error, 1 fF more on every bank port (deg)
     - 8
     - 2.12
     - 6.53
     - 2.52
     - 5.95
     - 3.90
   * - RMS phase error, 2 fF more on every bank port (deg)
     - 8
     - 2.38
     - 7.20
     - 3.40
     - 5.64
     - 3.23
   * - RMS phase error, worst point of the band (deg)
     - 10
     - 11.56
     - 8.87
     - 13.74
     - 17.26
     - 11.18
   * - RMS phase error, every coil 5 percent low (deg)
     - 8
     - 3.42
     - 7.63
     - 3.20
     - 5.49
     - 5.07
   * - RMS phase error, every coil 5 percent high (deg)
     - 8
     - 4.62
     - 4.74
     - 5.06
     - 9.56
     - 6.12
   * - Least return loss, every coil 5 percent low (dB)
     - 8
     - 10.6
     - 10.1
     - 12.1
     - 10.8
     - 7.8
   * - Least return loss, every coil 5 percent high (dB)
     - 8
     - 11.3
     - 11.1
     - 7.6
     - 8.2
     - 10.0

Every locked row is met at every corner, and so are the long-strap, 1 fF and
2 fF rows. The band row is met only at slow_hot. It is worst at 64 GHz, where
stage90 steps 106.7 degrees at typical and the small bits step low. With
every coil 5 percent high the RMS phase error at fast_cold is 9.56 degrees,
and the return loss with the coil tolerance falls to 7.6 to 8.0 dB at three
points. These stay in signoff/pending with their figures. The ten fixed-seed
mismatch samples at typical give 2.38 to 2.57 degrees RMS phase error. The
static driver power is 24.9 nW at typical, largest in word 7. The slowest word
settles within 1 degree of its small-signal lag in 2.15 ns at typical and 3.02 ns at slow_hot, inside the 4 ns
that each word is held, and no word is still moving at the end of its hold
at any corner. The stretch rows on the RMS phase error are missed (6.55
degrees at fast_cold against 5 at 60 GHz, 11.56 at typical against 6 over
the band), and the worst loss meets its stretch row of 18 dB with 0.26 dB to
spare at slow_hot.

Stages alone
~~~~~~~~~~~~

``make stages`` runs each stage between 50 ohm ports at typical, in both
states, on the extracted banks. The figures are from ``signoff sim`` of each
stage bench at commit 96b724a, and the last column is from the same benches
with ``--at bank_load=1``. The aim is the step that 1.25 times a delay line's
slope allows over the band.

.. list-table::
   :header-rows: 1

   * - Stage
     - Step at 60 GHz (deg)
     - Step at 57 / 64 GHz (deg)
     - Aim over the band (deg)
     - Loss, reference / phase (dB)
     - Match at 60 GHz / over the band (dB)
     - Step moved by 1 fF on every bank port (deg)
   * - stage180
     - 177.54
     - 178.67 / 178.86
     - 174 to 186 (the bit row)
     - 3.18 / 3.42
     - 14.4 / 12.6
     - -0.15
   * - stage90
     - 89.38
     - 79.81 / 106.72
     - 84.4 to 97.5
     - 3.54 / 1.63
     - 14.5 / 11.9
     - +1.22
   * - stage45
     - 47.53
     - 51.22 / 44.61
     - 42.2 to 48.8
     - 2.13 / 4.21
     - 18.2 / 13.4
     - -1.04
   * - stage22
     - 22.55
     - 24.38 / 21.10
     - 21.1 to 24.4
     - 1.10 / 1.78
     - 19.0 / 16.3
     - -0.69
   * - stage11
     - 11.13
     - 11.34 / 10.96
     - 10.5 to 12.2
     - 0.84 / 1.59
     - 16.7 / 16.4
     - -0.32

stage11 and stage22 hold their aims, stage22 with no margin at either edge.
stage45 is 2.4 degrees above its aim at 57 GHz, and stage90 rises 2.6 times
as fast as a delay line. Both stay in signoff/pending. The small bits now move
by 0.3 to 1.0 degree for 1 fF on every bank port, against 1.3 to 3.3 before,
because their drain resonances sit well below the band. Summed as if they did
not interact, these steps give 1.85 degrees RMS phase error and 1.50 dB RMS
gain error over the 32 states (``python -m islaps.isolated``). The cascade
gives 2.46 degrees and 1.54 dB at typical.

Cascade model
~~~~~~~~~~~~~

The model is the command bench ``model`` (islaps/model.py), and ``make model``
runs it at typical. It reads the RF path of the top level from rf_in to rf_out,
so it follows any change of the stage order. At its corner it simulates each
stage alone between 50 ohm ports in both states (the stage benches), each line
length (benches/line.sp) and the 32 states of the whole circuit (the states
bench), all on the same extracted banks. State n is predicted as the chain of
the six lines and of each stage in the state that its bit selects. Its lag
behind state 0 at 60 GHz is compared with that of the transistors, each
difference wrapped into (-180, 180], and the RMS over the 32 states is the
agreement. The model also prints its worst loss and both return losses beside
those of the transistors, with their differences.

A stage meets its neighbours only at its two RF ports and at vss, and the gates
are held at DC, so the chain of two-ports is exact up to numerical noise. The
agreement therefore checks the cascade itself (the order of the chain, the
bit map, the line lengths and the reduction), and the project's own row
model_agreement_tight holds it to 0.1 degree at typical. In the review of
the drawn core, the stages applied in reverse gave 0.17 degree. What the model adds is interaction_deg, the RMS
phase error of the whole circuit less that of the isolated stage steps
summed, which shows how much the stages load one another. The model's RMS
phase error and worst loss are held to the specification's limits at every
corner by the rows model_rms_phase_error and model_worst_loss, so a slip in a
stage shows in the model's figures as well as in the states rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (deg)
     - Model RMS phase error (deg)
     - Model worst loss (dB)
     - Interaction (deg)
     - Match of stage180 / stage90 (dB)
   * - typ
     - 0.008
     - 2.46
     - 15.19
     - +0.62
     - 14.4 / 14.5
   * - slow_hot
     - 0.009
     - 5.91
     - 17.74
     - -1.37
     - 13.1 / 13.6
   * - slow_cold
     - 0.007
     - 1.95
     - 15.75
     - +0.22
     - 15.3 / 16.7
   * - fast_cold
     - 0.007
     - 6.55
     - 13.23
     - +0.23
     - 15.6 / 15.7
   * - fast_cold_cap_low
     - 0.008
     - 4.68
     - 11.75
     - +1.70
     - 13.2 / 11.9

All figures are from the model bench in ``signoff run signoff/islaps.toml`` at
commit 96b724a. The model's worst loss and return losses differ from the
transistors' by 0.003 dB or less at every corner. The interaction reaches
1.7 degrees at fast_cold_cap_low, where stage90 matches only 11.9 dB, about
twice the 0.7 degree share of the plan, so it stays listed with the stage
match in signoff/pending.

Noise figure is taken from the model as equal to the loss, since the RF path
is passive. The datasheet lists it for every state.

Linearity
~~~~~~~~~

We take the input P1dB as the available power of the 50 ohm source at which
the transducer gain at 60 GHz has fallen 1 dB below its value at -10 dBm. The
P1dB bench steps a tone through -10, 8, 9.5 and 11 dBm, each step a transient
of its own from the operating point, and the reduction fits the fundamental of
the source and of rf_out over the last 12 whole periods of each step. The 1 dB
point is interpolated between the two steps around it. The figures below are
from ``make p1db`` at every corner at commit c86f711, and from the same bench
with ``--at word=8`` at that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_cold_cap_low
   * - Input P1dB, word 0 (dBm)
     - 9.67
     - 8.81
     - 10.38
     - 10.02
     - 9.64
   * - Input P1dB, word 8 (dBm)
     - 9.62
     - 8.96
     - 10.29
     - 9.83
     - 9.84
   * - Small-signal gain, word 0 (dB)
     - -11.20
     - -14.17
     - -10.23
     - -8.85
     - -9.26
   * - Least off-switch voltage at 11 dBm, word 0 (V)
     - -0.94
     - -0.88
     - -0.99
     - -0.99
     - -1.00
   * - Lowest mean of an off-switch node at 11 dBm, word 0 (V)
     - -0.18
     - -0.16
     - -0.15
     - -0.15
     - -0.20

The least off-switch voltage is the swing of stage180's input node, and the
lowest mean is on one of stage180's low-pass nodes, pumped negative through
its 10 kohm bias resistor. The worst word depends on the corner. Word 8, whose
stage90 switches are off as well, compresses first at typ, slow_cold and
fast_cold, and word 0 at slow_hot and fast_cold_cap_low. The bench runs word
0, the worst at slow_hot, where the row is held. In a first run of the same
steps at typ, words 16 and 31 compressed at 10.6 dBm. Only slow_cold meets
10 dBm in both words.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch in tests/faults/ that signoff applies to a copy of the
project. It reruns the row named below at every corner, and the fault is
caught when that row fails.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - shunt_finger
     - every shunt switch drawn with one finger fewer than its schematic
     - LVS in signoff/core.toml
   * - stage45_coil
     - the middle drain coil of stage45 entered as 11.70 pH for 117.0 pH
     - row model_rms_phase_error (17.3 to 22.7 degrees)
   * - stage180_coil
     - the first high-pass shunt coil of stage180 entered as 9.39 pH for
       93.9 pH
     - row bit180_high (199.0 to 217.8 degrees)
   * - driver_swap
     - the two inverters of bit 3 wired so that g3 and g3_n swap
     - row rms_phase_error (127.1 to 127.8 degrees)

The figures are the range over the five corners in ``signoff run`` at commit
96b724a, where every fault was caught.

Slips in the reduction
~~~~~~~~~~~~~~~~~~~~~~

``make slips`` applies each patch in tests/slips/ to a copy of the project and
runs the tests there. Each patch is a deliberate slip: return_loss_out taken
from S11, the cascade applied from rf_out, the bit map of the isolated
prediction swapped, the sign of the loss step flipped and the check of row
length dropped. In ``make test`` at commit 96b724a every slip was caught by at
least one test. We know of no slip in that list that the tests miss. The
slip of the P1dB reduction, the available power taken twice too high, came
later, and ``tests/slips/run.sh`` at commit fc4b613 caught all six.

One more slip, junction_trace, drops the trace from the middle junction of
stage45 to XLs1 and joins the coil to the junction directly.
test_project_floorplan_matches_its_netlists runs the floorplan check on
circuits/ and the built GDS, which ``make slips`` copies with the project, and
catches it. A missing build/layout fails the copy.

Crossings
~~~~~~~~~

The crossings of the specification's ranges that the locked corners don't
hold (``make crossings``) were last run at commit f68393c, on the previous
design, and every row was met there. They have not been run on the present
design, so no figure is given for it.

Open points
~~~~~~~~~~~

- The band row (10 degrees at every corner) is met only at slow_hot, and the
  worst point is 17.26 degrees at fast_cold. stage90 rises 2.6 times as fast
  as a delay line, and stage45 sits 2.4 degrees above its aim at 57 GHz.
  Three attempts are recorded in the design failures.
- With every coil 5 percent high the RMS phase error at fast_cold is 9.56
  degrees, and the return loss with the coil tolerance falls to 7.59 dB at
  slow_cold (5 percent high) and 7.81 dB at fast_cold_cap_low (5 percent
  low).
- stage180 and stage90 match 14.4 and 14.5 dB at 60 GHz at typical, short of
  the -20 dB stage target of the plan, and the interaction reaches 1.7
  degrees at fast_cold_cap_low.
- The junction traces of the demonstration placement are in the stage
  netlists, but the coils have not been retuned with them, and the figures
  above come from netlists without them.
- The worst loss, 17.74 dB at slow_hot, meets its stretch row of 18 dB with
  0.26 dB to spare, against 12.4 dB for the previous design. We have not
  split the rise between its causes. In the review, the coils' temperature
  term alone took the previous design from 12.4 to 13.8 dB.
- Input P1dB is under 10 dBm at slow_hot (8.81 dBm), typ and
  fast_cold_cap_low, and at fast_cold in word 8 (see Linearity).
