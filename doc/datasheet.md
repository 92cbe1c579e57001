# ISLAPS

ISLAPS is a 5-bit switch-type passive phase shifter for the 57 to 64 GHz ISM band on IHP SG13G2. It is one element
of the beamformer of a 60 GHz phased-array transceiver. Five switched stages sit in cascade between two 50 ohm
ports, with a lumped 50 ohm line between neighbours, and the RF path draws no DC current. Five control pins select
one of 32 states in steps of 11.25 degrees through the kit's inverters. The 180 degree bit switches between a
low-pass and a high-pass network, so their opposite frequency slopes cancel and its step stays flat across the band
and between capacitor corners. The shifter has no trim, and every figure below is untrimmed.

```
rf_in - line0 - stage180 - line1 - stage11 - line2 - stage45 - line3 - stage22 - line4 - stage90 - line5 - rf_out
                   |            |            |            |            |
                 g4,g4_n      g0,g0_n      g2,g2_n      g1,g1_n      g3,g3_n
                   |            |            |            |            |
b4 b3 b2 b1 b0 ---------------------- driver (kit inverters) ------------------------ vdd vss
```

## Pins

| Pin | Direction | Level or impedance |
|---|---|---|
| rf_in | RF | 50 ohm, DC at vss |
| rf_out | RF | 50 ohm, DC at vss |
| b0 .. b4 | input | CMOS at vdd levels. b_k high selects the phase state of the bit of weight 11.25 x 2^k degrees |
| vdd | supply | 1.08 to 1.32 V, driver only |
| vss | ground | RF and driver ground |

## Operating conditions

The driver supply is 1.08 to 1.32 V, and the temperature range is -40 to 85 C. Every figure is simulated at the five corners below, which are those of the specification.

| Corner | Process | vdd (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| typ | tt | 1.2 | 27 | typ | typ |
| slow_hot | ss | 1.08 | 85 | wcs | bcs |
| slow_cold | ss | 1.08 | -40 | wcs | wcs |
| fast_cold | ff | 1.32 | -40 | bcs | wcs |
| fast_cold_cap_low | ff | 1.32 | -40 | bcs | bcs |

In the kit's naming, wcs is the slow corner of resistors and capacitors (high value) and bcs the fast one (low value).
The capacitors are crossed against the transistors at slow_hot (high switch resistance with low capacitance) and
fast_cold (low resistance with high capacitance), because both pairs move the phase of a low-pass section one way and
so hold its extremes. slow_cold has the least gate overdrive. fast_cold_cap_low pairs low switch resistance with low
capacitance, which was the worst crossing of the first cut because its small bits offset one corner against the
other.

## Results

The figures come from two runs, `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47) with verdict OPEN and `signoff run signoff/core.toml` (commit 1debf4f, 2026-12-21 15:47) with verdict PASS. The core run judges the rows of the drawn core after DRC and LVS. Each row gives the worst value over the corners, samples and conditions that it names, and where that value was taken. The source is read from the netlist of each run, and the verdict is the one printed by signoff. Stretch rows gate nothing.

The RMS phase error is taken at 60 GHz over states 1 to 31 against their nominal lags of n x 11.25 degrees. State 0
is the reference, and no common offset is removed. With p_n the phase of S21 in state n, the relative phase of state
n is d_n = p_0 - p_n wrapped into [0, 360) degrees, and its error is e_n = d_n - 11.25 n wrapped into (-180, 180].
The RMS phase error is the square root of the mean of e_n squared over the 31 states. The band figure applies the
same definition at every point of 57 to 64 GHz, and the worst point is reported.

| Row | Limit | Worst | Where | Source | Run | Verdict |
|---|---|---|---|---|---|---|
| RMS phase error over 32 states at 60 GHz | at most 8 deg | 5.73 deg | slow_hot | extracted | islaps | met |
| RMS phase error at 60 GHz, fixed-seed mismatch at typical | at most 8 deg | 1.56 deg | typ sample 9 | extracted | islaps | met |
| RMS phase error over 32 states at 60 GHz, stretch | at most 5 deg, stretch | 5.73 deg | slow_hot | extracted | islaps | missed |
| 180-degree bit, least phase step over 57 to 64 GHz | at least 174 deg | 180.8 deg | slow_cold | extracted | islaps | met |
| 180-degree bit, greatest phase step over 57 to 64 GHz | at most 186 deg | 183.0 deg | fast_cold_cap_low | extracted | islaps | met |
| Worst-state insertion loss at 60 GHz | at most 24 dB | 17.56 dB | slow_hot | extracted | islaps | met |
| Worst-state insertion loss at 60 GHz, stretch | at most 18 dB, stretch | 17.56 dB | slow_hot | extracted | islaps | met |
| RMS gain error over 32 states at 60 GHz | at most 2.5 dB | 2.02 dB | slow_cold | extracted | islaps | met |
| Input return loss, every state, 57 to 64 GHz | at least 8 dB | 9.77 dB | slow_cold | extracted | islaps | met |
| Output return loss, every state, 57 to 64 GHz | at least 8 dB | 8.65 dB | fast_cold | extracted | islaps | met |
| Static driver power, largest of the 32 words | at most 50 nW | 27.08 nW | typ | extracted banks, driver from its schematic | islaps | met |
| Each bit moves the 60 GHz output phase by its weight within 50 percent, word applied at the pins | at most 50 % | 10.64 % | typ | extracted banks, driver from its schematic | islaps | met |
| Each bit moves the 60 GHz output phase by its weight within 50 percent, every corner | at most 50 % | 20.51 % | fast_cold_cap_low | extracted banks, driver from its schematic | islaps | met |
| Model against transistors, RMS over 32 states of the relative-phase difference at 60 GHz | at most 1.5 deg | 0.01 deg | typ | model | islaps | met |
| Failures of the state register's self-checking bench against its reference model | at most 0 | no figure in this run |  |  | islaps | open, pending |
| Unknown outputs of the state register after reset, with every other input unknown | at most 0 | no figure in this run |  |  | islaps | open, pending |
| Worst set-up slack of the routed state register at the slow corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Worst set-up slack of the routed state register at the fast corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Worst hold slack of the routed state register at the slow corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Worst hold slack of the routed state register at the fast corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Routing DRC violations of the state register after the flow | at most 0 | no figure in this run |  |  | islaps | open, pending |
| Antenna violations of the state register after the flow | at most 0 | no figure in this run |  |  | islaps | open, pending |
| RMS phase error over 32 states at 60 GHz, every ground strap 1.5 times its estimated length | at most 8 deg | 5.28 deg | slow_hot strap=1.5 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, 1 fF more on every bank port | at most 8 deg | 6.54 deg | slow_hot bank_load=1 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, predicted by the cascade of the stage and line two-ports | at most 8 deg | 5.73 deg | slow_hot | model | islaps, own row | met |
| Worst-state insertion loss at 60 GHz, predicted by the cascade | at most 24 dB | 17.56 dB | slow_hot | model | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, 2 fF more on every bank port | at most 8 deg | 7.41 deg | slow_hot bank_load=2 | extracted | islaps, own row | met |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz | at most 10 deg | 13.88 deg | fast_cold | extracted | islaps, own row | open, pending |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz, stretch | at most 8 deg, stretch | 13.88 deg | fast_cold | extracted | islaps, own row | missed |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz at typical, stretch | at most 6 deg, stretch | 9.82 deg | typ | extracted | islaps, own row | missed |
| Least step in lag from state n to state n+1 at 60 GHz, n = 0 to 30 | at least 0 deg | 6.13 deg | fast_cold_cap_low | extracted | islaps, own row | met |
| Least step in lag from state n to state n+1 at any point of 57 to 64 GHz, stretch | at least 0 deg, stretch | -7.44 deg | fast_cold_cap_low | extracted | islaps, own row | missed |
| RMS phase error over 32 states at 60 GHz, every coil 5 percent low | at most 8 deg | 6.45 deg | slow_hot coil_scale=0.95 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, every coil 5 percent high | at most 8 deg | 5.77 deg | fast_cold coil_scale=1.05 | extracted | islaps, own row | met |
| Input return loss, every state, 57 to 64 GHz, every coil 5 percent low | at least 8 dB | 8.61 dB | fast_cold_cap_low coil_scale=0.95 | extracted | islaps, own row | met |
| Input return loss, every state, 57 to 64 GHz, every coil 5 percent high | at least 8 dB | 8.15 dB | slow_cold coil_scale=1.05 | extracted | islaps, own row | met |
| Output return loss, every state, 57 to 64 GHz, every coil 5 percent low | at least 8 dB | 8.17 dB | fast_cold_cap_low coil_scale=0.95 | extracted | islaps, own row | met |
| Output return loss, every state, 57 to 64 GHz, every coil 5 percent high | at least 8 dB | 8.76 dB | slow_cold coil_scale=1.05 | extracted | islaps, own row | met |
| Model against transistors, RMS over 32 states of the relative-phase difference at 60 GHz, as a check of the cascade | at most 0.1 deg | 0.01 deg | typ | model | islaps, own row | met |
| Words of the switching sequence still moving at the end of their hold, judged against the small-signal phase of the same word | at most 0 | 0.00 | typ | extracted banks, driver from its schematic | islaps, own row | met |
| Input 1 dB compression point at 60 GHz, available power, in the word that compresses first | at least 10 dBm | 9.03 dBm | slow_hot | extracted | islaps, own row | open, pending |
| RMS phase error over 32 states at 60 GHz, extracted banks | at most 8 deg | 5.73 deg | slow_hot | extracted | core | met |
| RMS phase error over 32 states at 60 GHz, stretch | at most 5 deg, stretch | 5.73 deg | slow_hot | extracted | core | missed |
| 180-degree bit, least phase step over 57 to 64 GHz | at least 174 deg | 180.8 deg | slow_cold | extracted | core | met |
| 180-degree bit, greatest phase step over 57 to 64 GHz | at most 186 deg | 183.0 deg | fast_cold_cap_low | extracted | core | met |
| Worst-state insertion loss at 60 GHz | at most 24 dB | 17.56 dB | slow_hot | extracted | core | met |
| Worst-state insertion loss at 60 GHz, stretch | at most 18 dB, stretch | 17.56 dB | slow_hot | extracted | core | met |
| RMS gain error over 32 states at 60 GHz | at most 2.5 dB | 2.02 dB | slow_cold | extracted | core | met |
| Input return loss, every state, 57 to 64 GHz | at least 8 dB | 9.77 dB | slow_cold | extracted | core | met |
| Output return loss, every state, 57 to 64 GHz | at least 8 dB | 8.65 dB | fast_cold | extracted | core | met |

## Noise figure

The RF path is passive, so its noise figure equals its insertion loss. It is taken as -20 log10 |S21| between 50 ohm ports, from the Touchstone file of each state that the cascade model writes at each corner. This holds at 290 K. At another physical temperature T the noise figure is 10 log10(1 + (L - 1) T / 290 K), with L the loss as a ratio, which is given for the worst point of each corner below. The exact figure uses the available loss, which is lower than the insertion loss by the output mismatch term, at most 0.44 dB at 60 GHz at typ.

Noise figure (dB) of each state at 60 GHz at typ, from the model of `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47):

| States | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 to 7 | 11.31 | 11.88 | 12.23 | 12.88 | 13.39 | 13.81 | 14.76 | 15.13 |
| 8 to 15 | 9.59 | 10.11 | 10.36 | 10.99 | 11.52 | 11.93 | 12.74 | 13.12 |
| 16 to 23 | 11.11 | 11.72 | 12.04 | 12.72 | 13.14 | 13.61 | 14.48 | 14.90 |
| 24 to 31 | 9.38 | 9.94 | 10.18 | 10.83 | 11.27 | 11.74 | 12.47 | 12.91 |

Worst noise figure over every state and 57 to 64 GHz at each corner, from the model of `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47):

| Corner | Equal to loss (dB) | At the corner temperature (dB) | State | Frequency (GHz) |
|---|---|---|---|---|
| typ | 15.95 | 16.10 at 27 C | 7 | 64 |
| slow_hot | 18.20 | 19.10 at 85 C | 7 | 64 |
| slow_cold | 17.17 | 16.25 at -40 C | 7 | 64 |
| fast_cold | 14.38 | 13.47 at -40 C | 7 | 64 |
| fast_cold_cap_low | 12.07 | 11.19 at -40 C | 7 | 64 |

The worst noise figure, taken as equal to loss, is 18.20 dB at slow_hot in state 7 at 64 GHz.

## Cascade model

The model cascades the two-ports of each stage and line, each simulated alone, in the order of the top level. The
agreement compares its 32 lags at 60 GHz with those of the whole circuit as transistors. Both are built from the same
linear stage netlists, so the agreement checks the cascade itself and is near zero by construction. What the model
adds is the interaction, the RMS phase error of the whole circuit less that of the isolated stage steps added up,
which shows how much the stages load one another. The loss and return loss differences are the model's figures less
those of the transistors.

The model's own figures at each corner, from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47):

| Corner | Agreement (deg) | Interaction (deg) | RMS phase error (deg) | RMS gain error (dB) | Worst loss (dB) | Loss difference (dB) | Input return loss difference (dB) | Output return loss difference (dB) |
|---|---|---|---|---|---|---|---|---|
| typ | 0.01 | 0.04 | 1.53 | 1.54 | 15.13 | 0.00 | 0.00 | 0.00 |
| slow_hot | 0.01 | -1.24 | 5.73 | 1.68 | 17.56 | 0.00 | 0.00 | 0.00 |
| slow_cold | 0.00 | 0.04 | 2.89 | 2.02 | 15.38 | 0.00 | -0.00 | 0.00 |
| fast_cold | 0.00 | 0.22 | 3.95 | 1.51 | 13.00 | 0.00 | 0.00 | 0.00 |
| fast_cold_cap_low | 0.00 | 2.48 | 4.74 | 1.23 | 11.78 | 0.00 | 0.00 | 0.00 |

## Switching, power and area

After a word changes at the pins, every driver output and switch gate is within 30 mV of its operating point in 3.45 ns at the worst corner (slow_hot), from the switching testbench (extracted banks, driver from its schematic). The static driver power is 27.1 nW at typ for the largest word (7) and 6.9 nW for the least, from the power testbench (extracted banks, driver from its schematic). Both come from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47).

| Corner | Settling time (ns) |
|---|---|
| typ | 3.03 |
| slow_hot | 3.45 |
| slow_cold | 3.35 |
| fast_cold | 2.66 |
| fast_cold_cap_low | 2.68 |

The core is the five banks. Their areas are taken from signoff's extraction in `signoff run signoff/core.toml` (commit 1debf4f, 2026-12-21 15:47).

| Bank | Area (um2) |
|---|---|
| bank180 | 1039 |
| bank90 | 848 |
| bank45 | 1123 |
| bank22 | 803 |
| bank11 | 740 |
| total | 4554 |

## Open items

Every item below stays open in signoff/pending, with its reason.

| Item | Reason |
|---|---|
| `islaps:spec:rms_phase_error_band_limit` | RMS phase error at the worst point of 57 to 64 GHz is 13.88 degrees at fast_cold and 11.39 at slow_cold against 10 (9.82 typ, 8.42 slow_hot, 8.98 fast_cold_cap_low), on the floorplanned shifter. stage90 alone spreads 81.5 to 106.2 degrees over the band at typical, and stage45 falls from 47.4 to 40.5. Four attempts are recorded in the design failures (Band and tolerances, The shifter as floorplanned) |
| `islaps:spec:p1db` | input P1dB at 60 GHz in word 0 is 9.03 dBm at slow_hot against 10 (9.65 typ, 10.30 slow_cold, 9.78 fast_cold, 9.61 fast_cold_cap_low). At 11 dBm the off-switch node with the lowest mean is stage180's low-pass node behind its 10 kohm bias resistor, pumped to -0.09 V; no attempt at the limit has been made yet |
| `stage90_band` | stage90 alone rises from 81.5 to 106.2 degrees over 57 to 64 GHz at typical on the extracted bank, 2.3 times as fast as a delay line, against 84.4 to 97.5, with its reference-state resonance centred at 60.9 GHz. The reference state is a resonator whose Q the shunt switch limits, and the attempts are recorded in the design failures (90 degree stage, Band and tolerances, The shifter as floorplanned) |
| `stage45_band` | stage45 alone falls from 47.4 degrees at 57 GHz to 40.5 at 64 GHz at typical on the extracted bank, against 42.2 to 48.8; above its drain resonances (42 to 46 GHz) the floated part of the switched MIM grows with frequency |
| `stage_match` | on the extracted banks stage180 (13.5 dB) and stage90 (14.5 dB) miss the -20 dB stage match at 60 GHz at typical, and stage45 (18.4), stage22 (18.4) and stage11 (20.8) hold 16.5 dB or more over the band; the port return loss of the cascade holds 8.6 dB or more at every corner with nominal coils |
| `bit180_flat` | the 180 degree bit (state 16) stays within 0.9 degree across the band at typical and 0.5 at fast_cold, but spreads 1.5 degrees at slow_cold, 1.8 at slow_hot and 2.1 at fast_cold_cap_low against the 1 degree aim; its level holds 180.8 to 183.0 degrees at every corner |
| `floorplan_budget` | the floorplan is 970 x 311 um, 0.302 mm2 against the 0.25 of the plan, and its longest junction trace is 31.0 um (stage45) against 20; stage45's seven loops around one bank set both |
| `stretch_rows` | the stretch rows are missed: RMS phase error at 60 GHz 5.73 degrees at slow_hot against 5, at the worst point of the band 13.88 at fast_cold against 8, and 9.82 at typical against 6. The least step between neighbouring states over the band is -7.44 degrees at fast_cold_cap_low (-2.80 typ, -0.18 slow_hot, -6.29 fast_cold, +0.21 slow_cold), against more than zero |
| `islaps:spec:logic_bench` | the state register is not built yet; its RTL, self-checking bench and reference model come with the serial interface |
| `islaps:spec:logic_reset` | the state register is not built yet, so there is no reset test |
| `islaps:spec:setup_slack_slow` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:setup_slack_fast` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:hold_slack_slow` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:hold_slack_fast` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:route_violations` | the state register has not been routed yet |
| `islaps:spec:antenna_violations` | the state register has not been routed yet |

The stretch row "RMS phase error over 32 states at 60 GHz, stretch" of the islaps run is missed, at 5.73 deg (slow_hot) against at most 5 deg.

The stretch row "RMS phase error over 32 states at the worst point of 57 to 64 GHz, stretch" of the islaps run is missed, at 13.88 deg (fast_cold) against at most 8 deg.

The stretch row "RMS phase error over 32 states at the worst point of 57 to 64 GHz at typical, stretch" of the islaps run is missed, at 9.82 deg (typ) against at most 6 deg.

The stretch row "Least step in lag from state n to state n+1 at any point of 57 to 64 GHz, stretch" of the islaps run is missed, at -7.44 deg (fast_cold_cap_low) against at least 0 deg.

The stretch row "RMS phase error over 32 states at 60 GHz, stretch" of the core run is missed, at 5.73 deg (slow_hot) against at most 5 deg.

## Plots

![Relative phase of the 32 states](datasheet_phase.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47). Drawn by islaps/datasheet.py.

![Insertion loss of the 32 states](datasheet_loss.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47). Drawn by islaps/datasheet.py.

![Return loss of every state at both ports](datasheet_match.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47). Drawn by islaps/datasheet.py.

![RMS phase and gain error at each corner](datasheet_errors.png)

States testbench at every corner (extracted), from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47). Drawn by islaps/datasheet.py.

![The five banks of the drawn core](core.png)

The drawn core, from the built GDS by layout/picture.py.

This datasheet is generated by islaps/datasheet.py from `signoff run signoff/islaps.toml` (commit 1debf4f, 2026-12-21 15:47) and `signoff run signoff/core.toml` (commit 1debf4f, 2026-12-21 15:47).
