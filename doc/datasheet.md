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

The figures come from two runs, `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32) with verdict OPEN and `signoff run signoff/core.toml` (commit 96b724a, 2026-12-21 09:12) with verdict PASS. The core run judges the rows of the drawn core after DRC and LVS. Each row gives the worst value over the corners, samples and conditions that it names, and where that value was taken. The source is read from the netlist of each run, and the verdict is the one printed by signoff. Stretch rows gate nothing.

The RMS phase error is taken at 60 GHz over states 1 to 31 against their nominal lags of n x 11.25 degrees. State 0
is the reference, and no common offset is removed. With p_n the phase of S21 in state n, the relative phase of state
n is d_n = p_0 - p_n wrapped into [0, 360) degrees, and its error is e_n = d_n - 11.25 n wrapped into (-180, 180].
The RMS phase error is the square root of the mean of e_n squared over the 31 states. The band figure applies the
same definition at every point of 57 to 64 GHz, and the worst point is reported.

| Row | Limit | Worst | Where | Source | Run | Verdict |
|---|---|---|---|---|---|---|
| RMS phase error over 32 states at 60 GHz | at most 8 deg | 6.55 deg | fast_cold | extracted | islaps | met |
| RMS phase error at 60 GHz, fixed-seed mismatch at typical | at most 8 deg | 2.57 deg | typ sample 3 | extracted | islaps | met |
| RMS phase error over 32 states at 60 GHz, stretch | at most 5 deg, stretch | 6.55 deg | fast_cold | extracted | islaps | missed |
| 180-degree bit, least phase step over 57 to 64 GHz | at least 174 deg | 176.1 deg | fast_cold_cap_low | extracted | islaps | met |
| 180-degree bit, greatest phase step over 57 to 64 GHz | at most 186 deg | 180.0 deg | fast_cold | extracted | islaps | met |
| Worst-state insertion loss at 60 GHz | at most 24 dB | 17.74 dB | slow_hot | extracted | islaps | met |
| Worst-state insertion loss at 60 GHz, stretch | at most 18 dB, stretch | 17.74 dB | slow_hot | extracted | islaps | met |
| RMS gain error over 32 states at 60 GHz | at most 2.5 dB | 2.16 dB | slow_cold | extracted | islaps | met |
| Input return loss, every state, 57 to 64 GHz | at least 8 dB | 9.50 dB | fast_cold_cap_low | extracted | islaps | met |
| Output return loss, every state, 57 to 64 GHz | at least 8 dB | 8.78 dB | fast_cold_cap_low | extracted | islaps | met |
| Static driver power, largest of the 32 words | at most 50 nW | 24.91 nW | typ | extracted banks, driver from its schematic | islaps | met |
| Each bit moves the 60 GHz output phase by its weight within 50 percent, word applied at the pins | at most 50 % | 7.68 % | typ | extracted banks, driver from its schematic | islaps | met |
| Each bit moves the 60 GHz output phase by its weight within 50 percent, every corner | at most 50 % | 16.34 % | slow_hot | extracted banks, driver from its schematic | islaps | met |
| Model against transistors, RMS over 32 states of the relative-phase difference at 60 GHz | at most 1.5 deg | 0.01 deg | typ | model | islaps | met |
| Failures of the state register's self-checking bench against its reference model | at most 0 | no figure in this run |  |  | islaps | open, pending |
| Unknown outputs of the state register after reset, with every other input unknown | at most 0 | no figure in this run |  |  | islaps | open, pending |
| Worst set-up slack of the routed state register at the slow corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Worst set-up slack of the routed state register at the fast corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Worst hold slack of the routed state register at the slow corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Worst hold slack of the routed state register at the fast corner, 5 percent derate | at least 0 ns | no figure in this run |  |  | islaps | open, pending |
| Routing DRC violations of the state register after the flow | at most 0 | no figure in this run |  |  | islaps | open, pending |
| Antenna violations of the state register after the flow | at most 0 | no figure in this run |  |  | islaps | open, pending |
| RMS phase error over 32 states at 60 GHz, every ground strap 1.5 times its estimated length | at most 8 deg | 6.40 deg | slow_hot strap=1.5 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, 1 fF more on every bank port | at most 8 deg | 6.53 deg | slow_hot bank_load=1 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, predicted by the cascade of the stage and line two-ports | at most 8 deg | 6.55 deg | fast_cold | model | islaps, own row | met |
| Worst-state insertion loss at 60 GHz, predicted by the cascade | at most 24 dB | 17.74 dB | slow_hot | model | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, 2 fF more on every bank port | at most 8 deg | 7.20 deg | slow_hot bank_load=2 | extracted | islaps, own row | met |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz | at most 10 deg | 17.26 deg | fast_cold | extracted | islaps, own row | open, pending |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz, stretch | at most 8 deg, stretch | 17.26 deg | fast_cold | extracted | islaps, own row | missed |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz at typical, stretch | at most 6 deg, stretch | 11.56 deg | typ | extracted | islaps, own row | missed |
| RMS phase error over 32 states at 60 GHz, every coil 5 percent low | at most 8 deg | 7.63 deg | slow_hot coil_scale=0.95 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, every coil 5 percent high | at most 8 deg | 9.56 deg | fast_cold coil_scale=1.05 | extracted | islaps, own row | open, pending |
| Input return loss, every state, 57 to 64 GHz, every coil 5 percent low | at least 8 dB | 7.98 dB | fast_cold_cap_low coil_scale=0.95 | extracted | islaps, own row | open, pending |
| Input return loss, every state, 57 to 64 GHz, every coil 5 percent high | at least 8 dB | 7.59 dB | slow_cold coil_scale=1.05 | extracted | islaps, own row | open, pending |
| Output return loss, every state, 57 to 64 GHz, every coil 5 percent low | at least 8 dB | 7.81 dB | fast_cold_cap_low coil_scale=0.95 | extracted | islaps, own row | open, pending |
| Output return loss, every state, 57 to 64 GHz, every coil 5 percent high | at least 8 dB | 8.17 dB | fast_cold coil_scale=1.05 | extracted | islaps, own row | met |
| Model against transistors, RMS over 32 states of the relative-phase difference at 60 GHz, as a check of the cascade | at most 0.1 deg | 0.01 deg | typ | model | islaps, own row | met |
| Words of the switching sequence still moving at the end of their hold, judged against the small-signal phase of the same word | at most 0 | 0.00 | typ | extracted banks, driver from its schematic | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, extracted banks | at most 8 deg | 6.55 deg | fast_cold | extracted | core | met |
| RMS phase error over 32 states at 60 GHz, stretch | at most 5 deg, stretch | 6.55 deg | fast_cold | extracted | core | missed |
| 180-degree bit, least phase step over 57 to 64 GHz | at least 174 deg | 176.1 deg | fast_cold_cap_low | extracted | core | met |
| 180-degree bit, greatest phase step over 57 to 64 GHz | at most 186 deg | 180.0 deg | fast_cold | extracted | core | met |
| Worst-state insertion loss at 60 GHz | at most 24 dB | 17.74 dB | slow_hot | extracted | core | met |
| Worst-state insertion loss at 60 GHz, stretch | at most 18 dB, stretch | 17.74 dB | slow_hot | extracted | core | met |
| RMS gain error over 32 states at 60 GHz | at most 2.5 dB | 2.16 dB | slow_cold | extracted | core | met |
| Input return loss, every state, 57 to 64 GHz | at least 8 dB | 9.50 dB | fast_cold_cap_low | extracted | core | met |
| Output return loss, every state, 57 to 64 GHz | at least 8 dB | 8.78 dB | fast_cold_cap_low | extracted | core | met |

## Noise figure

The RF path is passive, so its noise figure equals its insertion loss. It is taken as -20 log10 |S21| between 50 ohm ports, from the Touchstone file of each state that the cascade model writes at each corner. This holds at 290 K. At another physical temperature T the noise figure is 10 log10(1 + (L - 1) T / 290 K), with L the loss as a ratio, which is given for the worst point of each corner below. The exact figure uses the available loss, which is lower than the insertion loss by the output mismatch term, at most 0.17 dB at 60 GHz at typ.

Noise figure (dB) of each state at 60 GHz at typ, from the model of `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32):

| States | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 to 7 | 11.24 | 11.91 | 11.88 | 12.68 | 13.56 | 14.18 | 14.35 | 14.92 |
| 8 to 15 | 9.57 | 10.18 | 10.05 | 10.74 | 11.90 | 12.45 | 12.44 | 13.00 |
| 16 to 23 | 11.44 | 12.15 | 12.15 | 12.98 | 13.82 | 14.44 | 14.63 | 15.19 |
| 24 to 31 | 9.82 | 10.44 | 10.31 | 11.03 | 12.12 | 12.68 | 12.69 | 13.25 |

Worst noise figure over every state and 57 to 64 GHz at each corner, from the model of `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32):

| Corner | Equal to loss (dB) | At the corner temperature (dB) | State | Frequency (GHz) |
|---|---|---|---|---|
| typ | 16.18 | 16.32 at 27 C | 23 | 64 |
| slow_hot | 18.32 | 19.22 at 85 C | 23 | 64 |
| slow_cold | 17.41 | 16.48 at -40 C | 23 | 64 |
| fast_cold | 14.98 | 14.07 at -40 C | 23 | 64 |
| fast_cold_cap_low | 12.07 | 11.18 at -40 C | 23 | 64 |

The worst noise figure, taken as equal to loss, is 18.32 dB at slow_hot in state 23 at 64 GHz.

## Cascade model

The model cascades the two-ports of each stage and line, each simulated alone, in the order of the top level. The
agreement compares its 32 lags at 60 GHz with those of the whole circuit as transistors. Both are built from the same
linear stage netlists, so the agreement checks the cascade itself and is near zero by construction. What the model
adds is the interaction, the RMS phase error of the whole circuit less that of the isolated stage steps added up,
which shows how much the stages load one another. The loss and return loss differences are the model's figures less
those of the transistors.

The model's own figures at each corner, from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32):

| Corner | Agreement (deg) | Interaction (deg) | RMS phase error (deg) | RMS gain error (dB) | Worst loss (dB) | Loss difference (dB) | Input return loss difference (dB) | Output return loss difference (dB) |
|---|---|---|---|---|---|---|---|---|
| typ | 0.01 | 0.62 | 2.46 | 1.54 | 15.19 | -0.00 | 0.00 | 0.00 |
| slow_hot | 0.01 | -1.37 | 5.91 | 1.69 | 17.74 | -0.00 | 0.00 | -0.00 |
| slow_cold | 0.01 | 0.22 | 1.95 | 2.16 | 15.75 | -0.00 | -0.00 | -0.00 |
| fast_cold | 0.01 | 0.23 | 6.55 | 1.65 | 13.23 | -0.00 | -0.00 | -0.00 |
| fast_cold_cap_low | 0.01 | 1.70 | 4.68 | 1.20 | 11.75 | -0.00 | 0.00 | -0.00 |

## Switching, power and area

A word applied at the pins settles within 1 degree at 60 GHz after 3.02 ns at the worst corner (slow_hot), from the switching testbench (extracted banks, driver from its schematic). The static driver power is 24.9 nW at typ for the largest word (7) and 6.9 nW for the least, from the power testbench (extracted banks, driver from its schematic). Both come from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32).

| Corner | Settling time (ns) |
|---|---|
| typ | 2.15 |
| slow_hot | 3.02 |
| slow_cold | 2.92 |
| fast_cold | 1.62 |
| fast_cold_cap_low | 1.62 |

The core is the five banks. Their areas are taken from signoff's extraction in `signoff run signoff/core.toml` (commit 96b724a, 2026-12-21 09:12).

| Bank | Area (um2) |
|---|---|
| bank180 | 1039 |
| bank90 | 773 |
| bank45 | 1123 |
| bank22 | 803 |
| bank11 | 740 |
| total | 4479 |

## Open items

Every item below stays open in signoff/pending, with its reason.

| Item | Reason |
|---|---|
| `islaps:spec:rms_phase_error_band_limit` | RMS phase error at the worst point of 57 to 64 GHz is 17.26 degrees at fast_cold (11.56 typ, 8.87 slow_hot, 13.74 slow_cold, 11.18 fast_cold_cap_low) against 10; stage90 spreads 79.8 to 106.7 degrees and stage45 51.2 to 44.6 over the band at typical; three attempts are recorded in the design failures (Band and tolerances) |
| `islaps:spec:rms_phase_error_coil_high` | with every coil 5 percent high the RMS phase error is 9.56 degrees at fast_cold against 8 (4.62 to 6.12 at the other corners); the band and tolerance attempts are recorded in the design failures |
| `islaps:spec:return_loss_in_coil_low` | with every coil 5 percent low the input return loss is 7.98 dB at fast_cold_cap_low against 8 |
| `islaps:spec:return_loss_in_coil_high` | with every coil 5 percent high the input return loss is 7.59 dB at slow_cold against 8 |
| `islaps:spec:return_loss_out_coil_low` | with every coil 5 percent low the output return loss is 7.81 dB at fast_cold_cap_low against 8 |
| `stage90_band` | stage90 alone rises from 79.8 to 106.7 degrees over 57 to 64 GHz at typical on the extracted bank, 2.6 times as fast as a delay line, against 84.4 to 97.5 (1.25 times); its reference state is a resonator whose Q the shunt switch limits, and the attempts are recorded in the design failures (90 degree stage, Band and tolerances) |
| `stage45_band` | stage45 alone falls from 51.2 degrees at 57 GHz to 44.6 at 64 GHz at typical on the extracted bank, against 42.2 to 48.8; above its drain resonances (43 to 47 GHz) the floated part of the switched MIM grows with frequency |
| `stage_match` | on the extracted banks stage180 (14.4 dB) and stage90 (14.5 dB) miss the -20 dB stage match at 60 GHz at typical, and stage45 holds 13.4 dB over the band; the port return loss of the cascade holds 8 dB or more at every corner with nominal coils |
| `junction_traces` | the floorplan's traces between coil terminals at one junction (up to 137 um at stage45, 50 to 55 um at stage90) are in no netlist; their inductance and up to 13 fF a junction are not in any run |
| `stretch_rows` | the stretch rows are missed: RMS phase error at 60 GHz 6.55 degrees at fast_cold against 5, at the worst point of the band 17.26 against 8, and 11.56 at typical against 6 |
| `islaps:spec:logic_bench` | the state register is not built yet; its RTL, self-checking bench and reference model come with the serial interface |
| `islaps:spec:logic_reset` | the state register is not built yet, so there is no reset test |
| `islaps:spec:setup_slack_slow` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:setup_slack_fast` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:hold_slack_slow` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:hold_slack_fast` | the state register has not been through the OpenROAD flow yet |
| `islaps:spec:route_violations` | the state register has not been routed yet |
| `islaps:spec:antenna_violations` | the state register has not been routed yet |

The stretch row "RMS phase error over 32 states at 60 GHz, stretch" of the islaps run is missed, at 6.55 deg (fast_cold) against at most 5 deg.

The stretch row "RMS phase error over 32 states at the worst point of 57 to 64 GHz, stretch" of the islaps run is missed, at 17.26 deg (fast_cold) against at most 8 deg.

The stretch row "RMS phase error over 32 states at the worst point of 57 to 64 GHz at typical, stretch" of the islaps run is missed, at 11.56 deg (typ) against at most 6 deg.

The stretch row "RMS phase error over 32 states at 60 GHz, stretch" of the core run is missed, at 6.55 deg (fast_cold) against at most 5 deg.

## Plots

![Relative phase of the 32 states](datasheet_phase.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32). Drawn by islaps/datasheet.py.

![Insertion loss of the 32 states](datasheet_loss.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32). Drawn by islaps/datasheet.py.

![Return loss of every state at both ports](datasheet_match.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32). Drawn by islaps/datasheet.py.

![RMS phase and gain error at each corner](datasheet_errors.png)

States testbench at every corner (extracted), from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32). Drawn by islaps/datasheet.py.

![The five banks of the drawn core](core.png)

The drawn core, from the built GDS by layout/picture.py.

This datasheet is generated by islaps/datasheet.py from `signoff run signoff/islaps.toml` (commit 96b724a, 2026-12-21 09:32) and `signoff run signoff/core.toml` (commit 96b724a, 2026-12-21 09:12).
