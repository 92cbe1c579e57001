Design notes
============

ISLAPS is a cascade of five switched stages between two 50 ohm ports. Each
stage has a reference state and a phase state, and bit k puts its stage in the
phase state when its pin b_k is high. The phase state lags the reference state
by 11.25 x 2^k degrees at 60 GHz. The RF path has no DC current, and each RF
node reaches vss through a coil or an rppd resistor of about 10 kohm.

Bit order
---------

The order is 180, 11.25, 45, 22.5, 90 degrees from rf_in to rf_out, joined by
lumped 50 ohm lines (50 um at the ports, 100 um between stages). The 180 degree
stage is matched in both states, so it faces the input. The two smallest bits
have the smallest shunt elements and are the most sensitive to the impedance
around them, so each sits between two larger stages, as in "60 GHz 5-bit
digital controlled phase shifter in a digital 40 nm CMOS technology without
ultra-thick metals" (section on the 5-bit phase shifter with a hybrid 180
degree stage).

Stages
------

Each stage is a bank (the leaf cell that will be drawn, with the switches, their
rppd gate resistors and the MIM capacitors) surrounded by coils. Coils are
lumped inductors with Q = 15 at 60 GHz and stay outside the drawn core.

stage180
  The hybrid stage. Two branches run between the ports, each selected by a
  57.6 um series switch at each end. The phase state takes a low-pass Pi
  (36 fF MIM plus the switch junction at each node, 138 pH series coil). The
  reference state takes a high-pass Pi (48 fF series MIM, 117 pH shunt coils).
  A 142 pH shunt coil on each port tunes out the junctions and the idle
  branch. The two Pi sections have opposite phase slopes, so the 180 degree
  step stays within 179.7 to 181.5 degrees over the band at typical. Both
  states hold the same switch area on, so they lose alike.

stage90
  A switched low-pass Pi. In the phase state every switch is off and the Pi is
  the 105 pH series coil with the bypass switch junctions and the off shunt
  branches as its capacitors. In the reference state a 55.9 um bypass switch
  shorts the coil, and a shunt switch at each node grounds a 282 pH coil that
  cancels the Pi capacitance.

stage45, stage22, stage11
  Low-pass T sections in cascade: two for the 22.5 and 11.25 degree bits, three
  for the 45 degree bit. Each shunt node carries a fixed MIM and a switched MIM
  that reaches ground through a switch on in the phase state. A coil from each
  switch drain to vss resonates the off drain node just above the band, so the
  switched MIM floats in the reference state and no switch sits in series with
  the phase-state capacitance at the wrong time. A single T with only its
  shunt switched can't be matched to -20 dB in both states for a step of 22.5
  degrees or more. Two or three switched nodes cancel each other's reflections.

Tuning the drain resonance above the band leaves the reference branch slightly
inductive. A low capacitor corner then raises the step while a slow switch
lowers it, so the two parts of the corner movement partly cancel in the small
bits.

Driver and gate bias
--------------------

Each pin drives an sg13g2_inv_1 giving g_n, and a second inverter gives g.
Every switch gate is fed through its own rppd resistor of 5 to 13 kohm. The
gate time constants are 0.27 to 0.49 ns at typical.

Only tunnelling current flows into the gates. The switch gate area held on is
the same in both states of stage180 (15.0 um2), 12.9 um2 in the reference
state of stage90, and 10.0, 7.0 and 4.1 um2 in the phase states of the 45,
22.5 and 11.25 degree bits. The largest word is 7 (b2, b1 and b0 high), with
49.0 um2 on, under the 55 um2 of the plan.

Wire inductance
---------------

Magic extracts no inductance, so the inductance of the wiring around a bank
would be in no netlist. Every stage therefore carries it as coils at the stage
level, which stay in both the schematic and the extracted runs:

- each bank RF port reaches its stage node through a 6.6 pH lead (about 20 um),
  folded into the adjoining coil where there is one;
- each shunt branch that returns RF current to ground inside a bank does so
  through its own port (gnd1, gnd2, gnd3), joined to vss by a 13 pH strap
  (about 40 um).

Switch bodies and the rppd bulk terminals stay on vss. The strap values are
written as ``13p*strap``, where ``strap`` is 1 by default. The project's own
row rms_phase_error_long_straps runs the 32 states at every corner with every
strap 1.5 times its estimate. Note that a port must never be named ``gnd``,
which ngspice merges with ground.

First-cut results
-----------------

All figures below come from the schematic, with estimated wire loads and
leads, simulated by ``signoff run signoff/islaps.toml`` in ``make test`` at the
commit that added this table. None comes from an extracted layout or from the
model, which are not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - RMS phase error (deg)
     - 8
     - 0.39
     - 2.00
     - 1.05
     - 1.72
   * - 180 degree bit over the band (deg)
     - 174 to 186
     - 179.6 to 181.1
     - 179.2 to 182.7
     - 179.8 to 182.6
     - 179.7 to 181.8
   * - Worst-state loss (dB)
     - 24
     - 9.88
     - 11.29
     - 11.11
     - 9.32
   * - RMS gain error (dB)
     - 2.5
     - 0.58
     - 0.93
     - 0.73
     - 0.39
   * - Input return loss (dB)
     - 8
     - 15.2
     - 15.5
     - 14.9
     - 15.2
   * - Output return loss (dB)
     - 8
     - 13.0
     - 11.0
     - 12.9
     - 13.8
   * - Bit weight error, transient (%)
     - 50
     - 2.8
     - 4.7
     - 5.7
     - 5.9
   * - RMS phase error, straps 1.5 times (deg)
     - 8
     - 0.84
     - 2.23
     - 1.44
     - 2.65

The ten fixed-seed mismatch samples at typical give 0.40 to 0.53 degree RMS
phase error. The static driver power is 15.9 nW at typical, largest in word 7.

Stages alone
~~~~~~~~~~~~

``make stages`` runs each stage between 50 ohm ports at typical.

.. list-table::
   :header-rows: 1

   * - Stage
     - Step at 60 GHz (deg)
     - Step over the band (deg)
     - Loss, reference / phase (dB)
     - Match at 60 GHz / over the band (dB)
   * - stage180
     - 179.78
     - 179.69 to 181.47
     - 3.10 / 3.18
     - 24.2 / 20.8
   * - stage90
     - 89.57
     - 81.76 to 104.58
     - 2.37 / 1.21
     - 21.2 / 19.1
   * - stage45
     - 45.03
     - 39.98 to 53.62
     - 1.85 / 1.85
     - 27.3 / 21.5
   * - stage22
     - 22.48
     - 20.25 to 26.58
     - 1.23 / 1.24
     - 23.2 / 19.6
   * - stage11
     - 11.26
     - 10.00 to 13.13
     - 0.78 / 0.79
     - 22.9 / 20.5

Summed as if they did not interact, these steps give 0.40 degree RMS phase
error and 0.58 dB RMS gain error over the 32 states. The cascade gives 0.39
degree and 0.58 dB, so interaction between the stages is below 0.1 degree at
typical.

The transient bench fits the phase over the last ten cycles of each 4 ns word.
With its 0.5 ps largest step it reads the bit weights within about 1.5 degrees
of the S-parameter figures; a run at 0.2 ps agreed within 0.5 degree and took
2.7 times as long. The slowest word, 0 after 31, settles within 1 degree in
1.9 ns.

Open points
~~~~~~~~~~~

- stage90 has no lead or strap inductance yet. Its off shunt branches sit
  close to resonance, so 1 fF more on a tap node moves its step by about 6
  degrees and drops its band match to 15.7 dB. It must be reworked before the
  banks are drawn.
- The stage band match falls to 15 to 16.5 dB at slow_hot in stage22, stage11
  and stage45. The port return loss of the cascade still holds 11 dB or more.
- The crossings outside the locked corners have not been run.
