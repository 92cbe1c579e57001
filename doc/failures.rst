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
