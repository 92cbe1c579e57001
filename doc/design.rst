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
lumped 50 ohm lines. The lines are as long as the floorplan needs: 50 um at
the ports, 150 um from stage180 to stage11, whose coils are the widest, and
100 um between the others.

stage180 is now the worst matched stage (14.4 dB at 60 GHz at typical) with
stage90 (14.5 dB), and it faces the input. We kept this order on a count, not
by rule. With the coils tuned for it, we evaluated all 120 orders of the five
stages on the extracted banks with our nodal design model (run named below),
scored on the same weighted figures that the coils were tuned to: the worst
RMS phase error at 60 GHz, the long-strap and 1 fF rows, the return losses,
the band and the coil tolerances. The present order scored best. Some other
orders hold the port return loss better (stage180, stage11, stage90, stage45,
stage22 gives 9.8 dB at the worst corner against 8.7), but each of them loses
more on the band and the coil tolerance (18.4 and 9.9 degrees against 15.7
and 8.3). The scan is fair only to the present order, since the coils were
not retuned for the others. The two smallest bits still sit between larger
stages, as in "60 GHz 5-bit digital controlled phase shifter in a digital
40 nm CMOS technology without ultra-thick metals" (section on the 5-bit phase
shifter with a hybrid 180 degree stage).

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
50 um T sections of 8.25 pH, 6.65 fF and 8.25 pH; the subcircuit builds 50 to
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
  60 GHz). Above that resonance the drain node stays capacitive and changes
  little over the band, so the switched MIM is partly floated in the
  reference state and the step rises with frequency about as a delay line
  does. Their drain resonances sat inside the band in the previous design,
  where the steps fell with frequency.

The resonance frequencies above are estimates from the capacitance of the
extracted node at 60 GHz and the coil with its lead; no bench sweeps outside
57 to 64 GHz.

Driver and gate bias
--------------------

Each pin drives an sg13g2_inv_1 giving g_n, and a second inverter gives g.
Every switch gate is fed through its own rppd resistor of 5 to 10 kohm. The
gate time constants are 0.27 to 0.49 ns at typical.

Only tunnelling current flows into the gates. The switch gate area held on is
the same in both states of stage180 (15.0 um2), 18.8 um2 in the reference
state of stage90, and 10.0, 7.0 and 4.1 um2 in the phase states of the 45,
22.5 and 11.25 degree bits. The largest word is 7 (b2, b1 and b0 high), with
54.9 um2 on, just under the 55 um2 of the plan. It draws 17.3 nW at typical.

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
     - 774
     - in, out at the top; tap_in, tap_out at the sides; gnd1, gnd2, g, g_n, vss at the bottom
   * - bank45
     - 48.7 x 23.1
     - 1125
     - n1 to n3 at the top; x1 to x3, gnd_rf, g, g_n, vss at the bottom
   * - bank22
     - 34.8 x 23.1
     - 804
     - as bank45, with two nodes
   * - bank11
     - 30.8 x 24.1
     - 742
     - as bank45, with two nodes

The banks take 4479 um2 (the sizes are those that ``make floorplan`` reads
from the GDS). RF ports are on TopMetal1 and ground returns on Metal5.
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
stay in the extracted runs. Each length is the floorplan's routed path from the
devices in the bank to the port, then to the coil terminal, the junction or
the edge of the ground plane:

.. list-table::
   :header-rows: 1

   * - Stage
     - Port leads (um)
     - Ground straps (um)
   * - stage180
     - in 26.1, out 24.5; a1, a2 11.0; b1 17.0, b2 15.6
     - gnd1, gnd2 12.6
   * - stage90
     - in, out 12.3; tap_in, tap_out 11.9
     - gnd1, gnd2 11.6
   * - stage45
     - n1 to n3 10.2; x1, x3 6.9, x2 59.3
     - gnd_rf 31.6
   * - stage22
     - n1, n2 10.0; x1, x2 9.0
     - gnd_rf 25.0
   * - stage11
     - n1, n2 10.0; x1, x2 11.5
     - gnd_rf 21.0

Each small bank has one ground port, gnd_rf, which carries the currents of all
its shunt branches, so one strap models it. The strap lengths are written as
``L*strap``, where ``strap`` is 1 by default. The project's own row
rms_phase_error_long_straps runs the 32 states at every corner with every
strap 1.5 times its floorplan length. Note that a port must never be named
``gnd``, which ngspice merges with ground.

Floorplan
~~~~~~~~~

``make floorplan`` (islaps/floorplan.py) places the banks from their GDS and
the coils as one-turn TopMetal2 loops, 3 um wide with a 6 um gap between the
terminals and 10 um of keep-out, each radius from its inductance as in
circuits/coil.sp. Series coils of a stage sit on one side of the RF axis and
shunt coils on the other or beside them, each pair of mirror coils as images
about the bank's centre line. A per-stage recipe in the module says which coil
joins which bank port, junction or ground. ``python -m islaps.floorplan
--check``, part of ``make test``, fails when a lead or strap of a stage
netlist differs from the floorplan by more than 1 um, and when a line of the
top level is shorter than its gap.

.. image:: floorplan.png

With the coil values above, the shifter is 1178 x 335 um, 0.395 mm2 with
10 um of ground plane beyond every keep-out, against 4479 um2 of banks. The
loops set the area: the two 240 pH inner coils of stage45 are 103 um across
each. The line from stage180 to stage11 needs 150 um to clear their coils,
and the other lines 100 um.

The floorplan also prints the traces that join the terminals of two or more
coils at one junction, and these are in no netlist: 50 um at each port of
stage90 and 55 um at each of its taps, 133 um at the outer junctions of
stage45 and 75 um at its middle one, 64 to 71 um at the junctions of stage22
and stage11, and 15 to 20 um at the stage ports. At 0.33 pH/um and 0.1 fF/um
they add inductance in series with the coils they join and up to 13 fF at a
junction; they stay listed in signoff/pending as ``junction_traces`` until the
floorplan places those coils closer or the netlists carry them.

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

All figures below come from ``signoff run signoff/islaps.toml`` on the
extracted banks, with the driver and the pin buffers as the kit's transistors,
at commit a4e105f (the figures are unchanged since f68393c). signoff prints
these rows as met "on the schematic" because the driver has no layout. The
same rows from ``signoff run signoff/core.toml`` at that commit are equal and
are marked extracted there.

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
     - 1.05
     - 3.73
     - 1.20
     - 1.98
     - 3.14
   * - 180 degree bit over the band (deg)
     - 174 to 186
     - 177.8 to 181.3
     - 177.2 to 180.6
     - 178.4 to 182.8
     - 178.6 to 183.0
     - 177.8 to 180.2
   * - Worst-state loss (dB)
     - 24
     - 11.01
     - 12.40
     - 11.83
     - 10.31
     - 11.18
   * - RMS gain error (dB)
     - 2.5
     - 0.76
     - 1.15
     - 0.87
     - 0.51
     - 0.87
   * - Input return loss (dB)
     - 8
     - 10.5
     - 10.6
     - 11.7
     - 11.2
     - 8.7
   * - Output return loss (dB)
     - 8
     - 12.3
     - 12.1
     - 11.6
     - 13.1
     - 10.3
   * - Bit weight error, transient (%)
     - 50
     - 5.2
     - 13.8
     - 4.7
     - 3.4
     - 7.9
   * - RMS phase error, straps 1.5 times (deg)
     - 8
     - 1.73
     - 4.17
     - 1.77
     - 2.77
     - 1.54
   * - RMS phase error, 1 fF more on every bank port (deg)
     - 8
     - 3.84
     - 6.56
     - 3.85
     - 1.82
     - 1.80
   * - RMS phase error, worst point of the band (deg, stretch)
     - 8
     - 10.7
     - 10.5
     - 12.3
     - 12.3
     - 15.2

The ten fixed-seed mismatch samples at typical give 1.01 to 1.13 degrees RMS
phase error. The static driver power is 17.3 nW at typical, largest in word 7.
The slowest word settles within 1 degree in 2.8 ns at typical and 3.5 ns at
slow_hot, inside the 4 ns that each word is held. Both stretch rows at 60 GHz
are met. The band row is missed at every corner, worst at a band edge. The
input return loss at fast_cold_cap_low, 8.7 dB, has the least margin of any
row.

Stages alone
~~~~~~~~~~~~

``make stages`` runs each stage between 50 ohm ports at typical, in both
states, on the extracted banks. The last column is from the same benches with
``--at bank_load=1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Step at 60 GHz (deg)
     - Step over the band (deg)
     - Loss, reference / phase (dB)
     - Match at 60 GHz / over the band (dB)
     - Step moved by 1 fF on every bank port (deg)
   * - stage180
     - 178.92
     - 178.35 to 181.41
     - 3.00 / 3.28
     - 15.5 / 13.0
     - -0.01
   * - stage90
     - 89.55
     - 80.29 to 108.01
     - 3.04 / 1.59
     - 17.6 / 14.6
     - +1.95
   * - stage45
     - 44.72
     - 38.34 to 55.42
     - 2.06 / 1.95
     - 21.2 / 21.1
     - -3.27
   * - stage22
     - 22.18
     - 18.76 to 28.11
     - 1.35 / 1.14
     - 21.8 / 19.8
     - -1.62
   * - stage11
     - 11.17
     - 9.48 to 13.80
     - 0.79 / 0.73
     - 23.5 / 22.0
     - -1.33

Summed as if they did not interact, these steps give 1.29 degrees RMS phase
error and 0.75 dB RMS gain error over the 32 states. The cascade gives
1.05 degrees and 0.76 dB, so interaction between the stages stays within the
0.7 degree of the plan at typical. It does not at every corner (see below).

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
agreement.

A stage meets its neighbours only at its two RF ports and at vss, and the gates
are held at DC, so the chain of two-ports is exact up to numerical noise. The
agreement is 0.02 degree at every corner, against 1.5 degrees at typical. The
model's RMS phase error and worst loss are held to the specification's limits
at every corner by the project's own rows model_rms_phase_error and
model_worst_loss, so a slip in a stage shows in the model's figures as well as
in the states rows.

The interaction is the RMS phase error of the whole circuit less that predicted
from the stage steps alone. It grows where the two stages with the weakest
match, stage180 and stage90, are worst matched.

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (deg)
     - Model RMS phase error (deg)
     - Model worst loss (dB)
     - Interaction (deg)
     - Match of stage180 / stage90 (dB)
   * - typ
     - 0.016
     - 1.03
     - 11.01
     - -0.24
     - 15.5 / 17.6
   * - slow_hot
     - 0.017
     - 3.71
     - 12.40
     - -1.23
     - 14.6 / 16.2
   * - slow_cold
     - 0.014
     - 1.19
     - 11.83
     - +0.20
     - 16.5 / 18.1
   * - fast_cold
     - 0.017
     - 1.99
     - 10.31
     - +0.07
     - 16.0 / 18.6
   * - fast_cold_cap_low
     - 0.020
     - 3.15
     - 11.18
     - +1.47
     - 13.2 / 15.1

All figures are from the model bench in ``signoff run signoff/islaps.toml`` at
commit a4e105f. At fast_cold_cap_low and slow_hot the interaction is about
twice the 0.7 degree share of the plan, so it stays listed with the stage match
in signoff/pending. The rows hold with a margin of 4.3 degrees all the same.

Noise figure is taken from the model as equal to the loss, since the RF path
is passive. At 60 GHz at typical it is 8.8 to 11.0 dB over the 32 states, and
the worst over the band and the corners is 17.8 dB (state 16 at 57 GHz,
fast_cold_cap_low). The datasheet lists it for every state.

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
     - the middle drain coil of stage45 entered as 23.95 pH for 239.5 pH
     - row model_rms_phase_error (11.3 degrees at typical)
   * - stage180_coil
     - the first high-pass shunt coil of stage180 entered as 11.90 pH for
       119.0 pH
     - row bit180_high (206.9 degrees at typical)
   * - driver_swap
     - the two inverters of bit 3 wired so that g3 and g3_n swap
     - row rms_phase_error (128.8 degrees at typical)

The figures in the last column are from ``signoff sim`` of the row's bench at
typical on a patched copy. In ``signoff run`` at commit a4e105f every fault was
caught.

Crossings
~~~~~~~~~

Before the corners were closed, the states bench ran once at each crossing of
the specification's ranges that the locked corners don't hold, with
``make crossings`` (``signoff sim crossings/islaps.toml states``) on the
extracted banks at commit f68393c. Every row is met at every crossing, so none
was added as a corner. The table prints the netlist as "schematic" for the
same reason as above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - RMS phase error (deg)
     - 180 degree bit (deg)
     - Worst loss (dB)
     - RMS gain error (dB)
     - Return loss in / out (dB)
   * - ss, 85 C, 1.08 V, res and cap wcs
     - 2.87
     - 178.3 to 183.0
     - 12.73
     - 1.05
     - 11.0 / 10.8
   * - ff, 85 C, 1.08 V, all bcs
     - 2.48
     - 178.0 to 180.5
     - 12.45
     - 1.15
     - 9.8 / 11.5
   * - ss, -40 C, 1.32 V, cap bcs
     - 1.41
     - 176.9 to 180.0
     - 10.74
     - 0.76
     - 9.3 / 10.9
   * - tt, cap wcs
     - 0.61
     - 178.4 to 183.0
     - 11.09
     - 0.69
     - 12.0 / 12.0
   * - tt, cap bcs
     - 1.50
     - 177.4 to 180.2
     - 11.50
     - 0.93
     - 9.5 / 11.2
   * - tt, res wcs
     - 1.04
     - 177.8 to 181.3
     - 10.99
     - 0.76
     - 10.5 / 12.3
   * - tt, res bcs
     - 1.05
     - 177.9 to 181.3
     - 11.03
     - 0.76
     - 10.5 / 12.3

Before stage180 was centred a degree low, the first crossing put the 180
degree bit at 186.00 degrees, on its limit. That is why the step was moved.

Open points
~~~~~~~~~~~

- stage90 spans 80.3 to 108.0 degrees over the band, against the aim of 84 to
  96. Three reworks are recorded in the design failures. The band row, a
  stretch row, is missed at every corner.
- stage180 and stage90 match 15.5 and 17.6 dB at 60 GHz on the extracted
  banks, short of the -20 dB stage target of the plan. The port return loss
  of the cascade is 8.7 dB or more at every corner, but the interaction
  between the stages reaches 1.5 degrees at fast_cold_cap_low.
- The small bits move by 1.3 to 3.3 degrees for 1 fF on every bank port, and
  stage45 the most. Their drain coils sit close to resonance with the
  extracted drain node.
