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
lumped 50 ohm lines as long as the floorplan needs: 50 um at the ports and
67 to 134 um between the stages.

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
end: 8 fF at each end of a 100 pH coil. ``coil_scale`` multiplies the
inductance and the resistance of every coil together. A coil's value is its
loop and its two stubs out to the edge of its keep-out. The traces that join
it to its junction are wires of their own.

Wires and lines take their inductance and capacitance per micrometre from
their cross-section over the Metal1 plane, by the closed-form microstrip
formulas of Hammerstad and Jensen ("Accurate models for microstrip
computer-aided design", 1980) with their correction for the strip's
thickness. The heights are those of the SG13G2 Process Specification
(section 2.16): TopMetal1 lies 4.97 um above the top of Metal1 and TopMetal2
9.77 um, in oxide of er = 4.1. The formulas are written out in coil.sp as
``.func`` lines, so the subcircuits compute their own values.

.. list-table::
   :header-rows: 1

   * - Strip
     - Cross-section
     - L (pH/um)
     - C (fF/um)
     - Z0 (ohm)
   * - ``wire``: leads, straps, junction traces, arms
     - TopMetal1, 3 um wide and 2 um thick, embedded in oxide, so its
       effective permittivity is er
     - 0.418
     - 0.109
     - 62
   * - ``line``: the 50 ohm lines
     - TopMetal2, 17.4 um wide and 3 um thick, with oxide below and air above
       (the 1.9 um of passivation is left out)
     - 0.286
     - 0.114
     - 50

The plane stays under every line and every wire, and is cut only under the
loops and the banks. A wire has Q = 15 at 60 GHz and 27 C with TC1RSTM1
(3700 ppm/K), and half its capacitance at each end. A line is a chain of equal
T sections, each under 50 um, with Q = 15 and TC1RSTM2. The subcircuit builds
any length from 10 to 400 um, and any other length fails the simulation with
a device whose model does not exist, so a line can't silently come out short.
The earlier wire model, 0.33 pH/um and 0.098 fF/um, named no cross-section,
and the earlier floorplan cut the plane within 14 um of the axis, which made
its 8 um line about 70 ohm instead of the 50 ohm that the model assumed.

Stages
------

Each stage is a bank (the leaf cell that is drawn, with the switches, their
rppd gate resistors and the MIM capacitors) surrounded by coils, and every
trace that joins them in the floorplan is a ``wire`` of the stage netlist.
Every coil value below was tuned on the whole shifter, with the extracted
banks and every trace of the floorplan, at the five corners, with every coil
5 percent low and high, with 1 and 2 fF more on every bank port and with the
straps 1.5 times as long.

stage180
  The hybrid stage. Two branches run between the ports, each selected by a
  57.6 um series switch at each end. The phase state takes a low-pass Pi
  (25 fF MIM plus the switch junctions and the coil ends at each node,
  140.8 pH series coil). The reference state takes a high-pass Pi (46 fF
  series MIM, 90.9 and 105.8 pH shunt coils). A 101.3 and a 118.3 pH shunt
  coil on the ports tune out the junctions and the idle branch. The two Pi
  sections have opposite phase slopes, so the step stays within 181.2 to
  182.8 degrees over the band at typical, and its level hardly moves with
  the capacitor corner. We centred it near 182 degrees, so that state 16
  lags state 15 at every corner. Both states hold the same switch area on,
  so they lose alike.

stage90
  A resonated low-pass Pi. In the phase state every switch is off and the Pi
  is the 77.4 pH series coil with 42.5 fF MIMs, the bypass and shunt switch
  junctions, the extracted wiring and the coil ends. In the reference state a
  37.5 um bypass switch (17 ohm on) shorts the series coil, and a 115 um
  shunt switch (5.6 ohm on) at each end grounds the junction of a 65.8 pH
  shunt coil and a 51.0 pH drain coil. The shunt coil, with its traces,
  resonates the Pi node near 61 GHz in the middle of the band, which matches
  the reference state while the bypass carries the signal. In the phase
  state the two coils in series with the off shunt switch form a light
  inductive shunt whose tap resonance lies above 85 GHz. The retune grew
  the Pi capacitors from 18.4 to 42.5 fF and the shunt switches from 90 to
  115 um. The step still spreads from 81.5 to 106.2 degrees over the band at
  typical, outside the 84.4 to 97.5 degrees that 1.25 times a delay line
  allows (see the open points).

stage45, stage22, stage11
  Low-pass T sections in cascade: two for the 22.5 and 11.25 degree bits,
  three for the 45 degree bit. Each shunt node carries a fixed MIM and a
  switched MIM that reaches ground through a switch on in the phase state. A
  coil from each switch drain to vss resonates the off drain node below the
  band, so the switched MIM is partly floated in the reference state. The
  floated part grows slowly with frequency, and the steps fall gently
  through the band. stage11's outer arms need only 28 pH, which their 66.7 um
  traces carry alone, so they have no loops.

The resonances are those of the driving-point admittance of the node, with
both ports in 50 ohm, from our nodal design model of the stages (a script
outside the project that computes the extracted banks' Y-matrices from
ngspice and the coils, wires and lines from the formulas of circuits/, and
agrees with the states bench within 0.02 degree and 0.01 dB on commit
a71631a). No bench sweeps outside 57 to 64 GHz.

.. list-table::
   :header-rows: 1

   * - Resonance
     - typ (GHz)
     - Over the five corners (GHz)
   * - stage11 drain nodes
     - 40.1
     - 38.8 to 41.8
   * - stage22 drain nodes
     - 41.6 to 42.0
     - 40.3 to 43.6
   * - stage45 drain nodes
     - 43.8 to 44.4
     - 42.4 to 46.1
   * - stage90 taps, phase state
     - above 90
     - 88.4 or above
   * - stage90 Pi nodes, reference state (even mode)
     - 60.9
     - 58.4 to 64.2

No drain resonance lies between 48 and 74 GHz at any corner. The
reference-state resonance of stage90 is the one that matches that state, and
it moves with the capacitor corner along with the Pi capacitance, which keeps
the 90 degree step steady between corners.

Driver and gate bias
--------------------

Each pin drives an sg13g2_inv_4 giving g_n, and a second inv_4 gives g.
Every switch gate is fed through its own rppd resistor of 3.6 to 10.3 kohm,
sized for a gate time constant of about 0.5 ns at typical (0.49 ns in the
small banks, 0.51 and 0.52 ns in bank90). Some lines carry 200 to 400 fF of
gate, and an inv_1 at slow_cold added enough resistance to leave words moving
after their 4 ns hold (see the design failures), so the driver uses inv_4.

Only tunnelling current flows into the gates. The switch gate area held on is
the same in both states of stage180 (15.0 um2), 34.8 um2 in the reference
state of stage90, and 13.7, 10.4 and 7.8 um2 in the phase states of the 45,
22.5 and 11.25 degree bits. The largest word is 7 (b2, b1 and b0 high), with
81.7 um2 on, more than the 55 um2 of the plan, because the banks need wider
switches than it assumed. It draws 27.1 nW at typical against the limit of
50 nW.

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
     - 27.8 x 30.5
     - 848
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

The banks take 4554 um2, as ``signoff run signoff/core.toml --only drc,lvs``
measures them at commit ee51b0d, where DRC and LVS pass for all five. The sizes are the outlines that ``make floorplan`` reads from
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
     - in 11.38, out 11.37; tap_in 26.41, tap_out 26.41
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
- A lead, strap or trace that crosses a line or another wire, or runs over
  the ring of a loop that it does not end on.
- A strap whose length is not written as ``N*strap``, or another wire whose
  length is.

A missing GDS, label or netlist stops the check with an error, which fails
``make test`` as well. ``--table`` names each wire's kind: a lead touches a
bank port, a strap runs to the plane, a junction trace ends on a coil
terminal, and an arm (stage11's outer arms) joins two junctions with no coil
between them.

.. image:: floorplan.png

We placed the loops of each stage around its bank with their terminals
facing their junctions, the bank below the RF path and the series coils above
it where the stage allows, and then slid the stages together along the path
until their keep-outs touched. The stages sit at the heights that their ports
give, so two lines take a jog. The shifter is 970 x 311 um, 0.302 mm2 with
10 um of ground plane beyond every keep-out, against 4554 um2 of banks, and
the longest junction trace is 31.0 um, from junction j3 of stage45 to its
second inner coil. Both miss the plan's budget of 0.25 mm2 and 20 um. stage45
sets both: its seven loops stand round one bank whose three shunt nodes are
16.4 um apart, so its traces are 20 to 31 um long and its loops span 270 um
from top to bottom. The lines are 50, 86.1, 67.1, 133.6, 83.1 and 50 um from
rf_in to rf_out. These figures are from ``make floorplan`` at commit ee51b0d.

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

The figures below come from ``signoff sim signoff/islaps.toml states``, run
once at each corner at commit a71631a, on the extracted banks with the driver
and the pin buffers as the kit's transistors. Each run simulates the nominal
states and every variant that the project's rows ask for. The circuits are
the same at commit ee51b0d, whose changes are comments.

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
     - 1.53
     - 5.73
     - 2.89
     - 3.94
     - 4.73
   * - 180 degree bit over the band (deg)
     - 174 to 186
     - 181.6 to 182.5
     - 181.1 to 182.9
     - 180.8 to 182.3
     - 181.9 to 182.3
     - 180.9 to 183.0
   * - Worst-state loss (dB)
     - 24
     - 15.13
     - 17.56
     - 15.38
     - 13.00
     - 11.78
   * - RMS gain error (dB)
     - 2.5
     - 1.54
     - 1.68
     - 2.02
     - 1.51
     - 1.23
   * - Input return loss (dB)
     - 8
     - 13.5
     - 13.7
     - 9.8
     - 10.4
     - 10.1
   * - Output return loss (dB)
     - 8
     - 9.7
     - 10.1
     - 9.0
     - 8.7
     - 9.1
   * - Least step between neighbouring states, 60 GHz (deg)
     - above 0
     - 7.94
     - 7.99
     - 7.48
     - 7.83
     - 6.13
   * - RMS phase error, straps 1.5 times (deg)
     - 8
     - 1.82
     - 5.28
     - 2.97
     - 4.50
     - 4.99
   * - RMS phase error, 1 fF more on every bank port (deg)
     - 8
     - 1.93
     - 6.54
     - 3.95
     - 3.43
     - 3.64
   * - RMS phase error, 2 fF more on every bank port (deg)
     - 8
     - 2.85
     - 7.41
     - 5.00
     - 3.32
     - 2.64
   * - RMS phase error, every coil 5 percent low (deg)
     - 8
     - 2.59
     - 6.45
     - 3.00
     - 3.76
     - 5.91
   * - RMS phase error, every coil 5 percent high (deg)
     - 8
     - 3.08
     - 5.55
     - 4.23
     - 5.77
     - 4.54
   * - Least return loss, every coil 5 percent low (dB)
     - 8
     - 9.3
     - 9.8
     - 8.6
     - 8.3
     - 8.2
   * - Least return loss, every coil 5 percent high (dB)
     - 8
     - 9.7
     - 10.3
     - 8.2
     - 9.0
     - 9.7
   * - RMS phase error, worst point of the band (deg)
     - 10
     - 9.82
     - 8.42
     - 11.39
     - 13.88
     - 8.98
   * - Least step between neighbouring states over the band (deg)
     - above 0, stretch
     - -2.80
     - -0.18
     - +0.21
     - -6.29
     - -7.44

Every locked row is met at every corner, and so are the project's rows on the
straps, the 1 and 2 fF loads, the coil tolerance and monotonic states at
60 GHz. The band row misses at slow_cold and fast_cold. It is worst at
64 GHz, where stage90 steps 106 degrees and stage45 40.5 at typical. Over the
band, state 24 lags state 23 less at 57 GHz at typ, slow_hot and
fast_cold_cap_low, and state 16 lags state 15 less at 64 GHz at fast_cold.
The stretch rows on the RMS phase error are missed (5.73 degrees at slow_hot
against 5 at 60 GHz, 9.82 at typical against 6 over the band), and the worst
loss meets its stretch row of 18 dB with 0.44 dB to spare at slow_hot. The
180 degree bit stays within 0.9 degree over the band at typ and 0.5 at
fast_cold, against the aim of 1 degree, but spreads 1.5 to 2.1 degrees at the
other corners.

The ten fixed-seed mismatch samples at typical give 1.49 to 1.56 degrees RMS
phase error (``signoff sim`` of the states bench at typ with its samples, at
commit a71631a). The static driver power is 27.1 nW at typical, largest in
word 7, from the power bench at the same commit. The switching bench at typ
gives a bit weight error of 10.6 percent, every gate within 30 mV of its
final value 3.03 ns after the pin edge, and no word still moving at the end
of its hold. In the CI run of commit 1debf4f the bit weight error is 12.0,
10.7, 18.2 and 20.5 percent at slow_hot, slow_cold, fast_cold and
fast_cold_cap_low, with no word still moving at any corner, and every other
figure of this section repeated.

Stages alone
~~~~~~~~~~~~

``make stages`` runs each stage between 50 ohm ports at typical, in both
states, on the extracted banks with every trace of the floorplan. The figures
are from ``signoff sim`` of each stage bench at commit a71631a, and the last
column is from the same benches with ``--at bank_load=1``. The aim is the step
that 1.25 times a delay line's slope allows over the band.

.. list-table::
   :header-rows: 1

   * - Stage
     - Step at 57 / 60 / 64 GHz (deg)
     - Aim over the band (deg)
     - Loss, reference / phase (dB)
     - Match at 60 GHz / over the band (dB)
     - Step moved by 1 fF on every bank port (deg)
   * - stage180
     - 182.76 / 181.68 / 181.21
     - 174 to 186 (the bit row)
     - 3.42 / 3.22
     - 13.5 / 12.8
     - -0.04
   * - stage90
     - 81.49 / 89.80 / 106.21
     - 84.4 to 97.5
     - 3.64 / 1.84
     - 14.5 / 12.7
     - +0.81
   * - stage45
     - 47.36 / 43.42 / 40.49
     - 42.2 to 48.8
     - 2.10 / 3.93
     - 18.4 / 16.5
     - -1.18
   * - stage22
     - 22.55 / 21.07 / 19.97
     - 21.1 to 24.4
     - 1.16 / 2.09
     - 18.4 / 18.0
     - -0.64
   * - stage11
     - 12.59 / 11.91 / 11.33
     - 10.5 to 12.2
     - 0.67 / 1.31
     - 20.8 / 19.7
     - -0.36

The small bits fall gently with frequency, and every bit moves by less than
the 2 degrees per fF of the plan. stage45 and stage22 are set a little low at
60 GHz and stage11 a little high, where the cascade's RMS error over the
corners is least, so stage45 and stage22 fall below their aims at 64 GHz and
stage11 rises above its aim at 57 GHz. stage90 rises 2.3 times as fast as a
delay line. Summed as if they did not interact, these steps give 1.49 degrees
RMS phase error over the 32 states (the model bench's isolated figure at
typ), and the cascade gives 1.53.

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
     - 0.005
     - 1.53
     - 15.13
     - +0.04
     - 13.5 / 14.5
   * - slow_hot
     - 0.006
     - 5.73
     - 17.56
     - -1.24
     - 12.9 / 13.8
   * - slow_cold
     - 0.005
     - 2.89
     - 15.38
     - +0.04
     - 13.9 / 14.9
   * - fast_cold
     - 0.004
     - 3.95
     - 13.00
     - +0.22
     - 12.9 / 15.1
   * - fast_cold_cap_low
     - 0.005
     - 4.74
     - 11.78
     - +2.48
     - 13.0 / 13.2

All figures are from the model bench, run once at each corner with
``signoff sim`` at commit a71631a. The model's worst loss and return losses
differ from the transistors' by 0.003 dB or less at typ. The interaction
reaches 2.5 degrees at fast_cold_cap_low, where stage90 matches only 13.2 dB,
more than three times the 0.7 degree share of the plan, so it stays listed with
the stage match in signoff/pending.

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
from ``make p1db`` at every corner on the circuits of commit ee51b0d.

.. list-table::
   :header-rows: 1

   * - Figure, word 0
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_cold_cap_low
   * - Input P1dB (dBm)
     - 9.65
     - 9.03
     - 10.30
     - 9.78
     - 9.61
   * - Small-signal gain (dB)
     - -11.27
     - -14.07
     - -10.33
     - -9.09
     - -9.21
   * - Least off-switch voltage at 11 dBm (V)
     - -0.93
     - -0.87
     - -0.98
     - -0.99
     - -0.99
   * - Lowest mean of an off-switch node at 11 dBm (V)
     - -0.08
     - -0.09
     - -0.05
     - -0.08
     - -0.12

The least off-switch voltage is the swing of stage180's input node, and the
lowest mean is on one of stage180's low-pass nodes, pumped negative through
its 10 kohm bias resistor. Only slow_cold meets 10 dBm. On the previous
coils (commit c86f711) word 8, whose stage90 switches are off as well,
compressed up to 0.19 dB earlier than word 0 at typ, slow_cold and
fast_cold, and word 0 was worst at slow_hot, where the row is held. We have
not run word 8 on the present design. The row p1db (at least 10 dBm at
slow_hot) stays in signoff/pending.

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
     - the middle drain coil of stage45 entered as 11.42 pH for 114.2 pH
     - row model_rms_phase_error
   * - stage180_coil
     - the first high-pass shunt coil of stage180 entered as 9.09 pH for
       90.9 pH
     - row bit180_high
   * - driver_swap
     - the two inverters of bit 3 wired so that g3 and g3_n swap
     - row rms_phase_error

``signoff run`` in ``make test`` prints the figure of each fault's row at
every corner.

Slips in the reduction
~~~~~~~~~~~~~~~~~~~~~~

``make slips`` applies each patch in tests/slips/ to a copy of the project and
runs the tests there. Each patch is a deliberate slip: return_loss_out taken
from S11, the cascade applied from rf_out, the bit map of the isolated
prediction swapped, the sign of the loss step flipped, the check of row
length dropped, the available power of the P1dB reduction taken twice too
high, the least step between states left unwrapped, the sign of the gate
error in the switching reduction flipped, and one junction trace of stage45
dropped from its netlist. The last is caught by
test_project_floorplan_matches_its_netlists, which runs the floorplan check on
circuits/ and the built GDS that ``make slips`` copies with the project. In ``tests/slips/run.sh`` on the
patches of commit 03153a0, every one of the nine slips was caught. We know of no slip in that list that the tests
miss.

Crossings
~~~~~~~~~

The crossings of the specification's ranges that the locked corners don't
hold (``make crossings``) were last run at commit f68393c, on a previous
design, and every row was met there. They have not been run on the present
design, so no figure is given for it.

Open points
~~~~~~~~~~~

- The band row (10 degrees at every corner) misses at slow_cold (11.39
  degrees) and fast_cold (13.88). stage90 rises 2.3 times as fast as a delay
  line, and stage45 falls below its aim at 64 GHz. Four attempts are recorded
  in the design failures.
- stage180 and stage90 match 13.5 and 14.5 dB at 60 GHz at typical, short of
  the -20 dB stage target of the plan, and the interaction reaches 2.5
  degrees at fast_cold_cap_low.
- The 180 degree bit spreads 1.5 to 2.1 degrees over the band at slow_cold,
  slow_hot and fast_cold_cap_low, against the aim of 1 degree.
- Input P1dB is under 10 dBm at every corner but slow_cold (9.03 dBm at
  slow_hot), set by stage180's input-side off switch.
- The floorplan is 0.302 mm2 against 0.25, and its longest junction trace is
  31.0 um against 20, both set by stage45.
- The worst loss, 17.56 dB at slow_hot, meets its stretch row of 18 dB with
  0.44 dB to spare.
