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

The figures come from two runs, `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53) with verdict PASS and `signoff run signoff/core.toml` (commit a4e105f, 2026-12-21 00:40) with verdict PASS. The core run judges the rows of the drawn core after DRC and LVS. Each row gives the worst value over the corners, samples and conditions that it names, and where that value was taken. The source is read from the netlist of each run, and the verdict is the one printed by signoff. Stretch rows gate nothing.

| Row | Limit | Worst | Where | Source | Run | Verdict |
|---|---|---|---|---|---|---|
| RMS phase error over 32 states at 60 GHz | at most 8 deg | 3.73 deg | slow_hot | extracted | islaps | met |
| RMS phase error at 60 GHz, fixed-seed mismatch at typical | at most 8 deg | 1.13 deg | typ sample 2 | extracted | islaps | met |
| RMS phase error over 32 states at 60 GHz, stretch | at most 5 deg, stretch | 3.73 deg | slow_hot | extracted | islaps | met |
| 180-degree bit, least phase step over 57 to 64 GHz | at least 174 deg | 177.2 deg | slow_hot | extracted | islaps | met |
| 180-degree bit, greatest phase step over 57 to 64 GHz | at most 186 deg | 183.0 deg | fast_cold | extracted | islaps | met |
| Worst-state insertion loss at 60 GHz | at most 24 dB | 12.40 dB | slow_hot | extracted | islaps | met |
| Worst-state insertion loss at 60 GHz, stretch | at most 18 dB, stretch | 12.40 dB | slow_hot | extracted | islaps | met |
| RMS gain error over 32 states at 60 GHz | at most 2.5 dB | 1.15 dB | slow_hot | extracted | islaps | met |
| Input return loss, every state, 57 to 64 GHz | at least 8 dB | 8.71 dB | fast_cold_cap_low | extracted | islaps | met |
| Output return loss, every state, 57 to 64 GHz | at least 8 dB | 10.28 dB | fast_cold_cap_low | extracted | islaps | met |
| Static driver power, largest of the 32 words | at most 50 nW | 17.25 nW | typ | extracted banks, driver from its schematic | islaps | met |
| Each bit moves the 60 GHz output phase by its weight within 50 percent, word applied at the pins | at most 50 % | 5.16 % | typ | extracted banks, driver from its schematic | islaps | met |
| Each bit moves the 60 GHz output phase by its weight within 50 percent, every corner | at most 50 % | 13.83 % | slow_hot | extracted banks, driver from its schematic | islaps | met |
| Model against transistors, RMS over 32 states of the relative-phase difference at 60 GHz | at most 1.5 deg | 0.02 deg | typ | model | islaps | met |
| RMS phase error over 32 states at 60 GHz, every ground strap 1.5 times its estimated length | at most 8 deg | 4.17 deg | slow_hot strap=1.5 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, 1 fF more on every bank port | at most 8 deg | 6.56 deg | slow_hot bank_load=1 | extracted | islaps, own row | met |
| RMS phase error over 32 states at 60 GHz, predicted by the cascade of the stage and line two-ports | at most 8 deg | 3.71 deg | slow_hot | model | islaps, own row | met |
| Worst-state insertion loss at 60 GHz, predicted by the cascade | at most 24 dB | 12.40 dB | slow_hot | model | islaps, own row | met |
| RMS phase error over 32 states at the worst point of 57 to 64 GHz | at most 8 deg, stretch | 15.24 deg | fast_cold_cap_low | extracted | islaps, own row | missed |
| RMS phase error over 32 states at 60 GHz, extracted banks | at most 8 deg | 3.73 deg | slow_hot | extracted | core | met |
| RMS phase error over 32 states at 60 GHz, stretch | at most 5 deg, stretch | 3.73 deg | slow_hot | extracted | core | met |
| 180-degree bit, least phase step over 57 to 64 GHz | at least 174 deg | 177.2 deg | slow_hot | extracted | core | met |
| 180-degree bit, greatest phase step over 57 to 64 GHz | at most 186 deg | 183.0 deg | fast_cold | extracted | core | met |
| Worst-state insertion loss at 60 GHz | at most 24 dB | 12.40 dB | slow_hot | extracted | core | met |
| Worst-state insertion loss at 60 GHz, stretch | at most 18 dB, stretch | 12.40 dB | slow_hot | extracted | core | met |
| RMS gain error over 32 states at 60 GHz | at most 2.5 dB | 1.15 dB | slow_hot | extracted | core | met |
| Input return loss, every state, 57 to 64 GHz | at least 8 dB | 8.71 dB | fast_cold_cap_low | extracted | core | met |
| Output return loss, every state, 57 to 64 GHz | at least 8 dB | 10.28 dB | fast_cold_cap_low | extracted | core | met |

## Noise figure

The RF path is passive, so its noise figure equals its insertion loss. It is taken as -20 log10 |S21| between 50 ohm ports, from the Touchstone file of each state that the cascade model writes at each corner. This holds at 290 K. At another physical temperature T the noise figure is 10 log10(1 + (L - 1) T / 290 K), with L the loss as a ratio, which is given for the worst point of each corner below. The exact figure uses the available loss, which is lower than the insertion loss by the output mismatch term, at most 0.12 dB at 60 GHz at typ.

Noise figure (dB) of each state at 60 GHz at typ, from the model of `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53):

| States | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 to 7 | 10.56 | 10.47 | 10.35 | 10.26 | 10.64 | 10.52 | 10.46 | 10.26 |
| 8 to 15 | 9.24 | 9.09 | 8.91 | 8.80 | 9.12 | 9.04 | 8.96 | 8.84 |
| 16 to 23 | 10.86 | 10.70 | 10.67 | 10.53 | 11.01 | 10.84 | 10.87 | 10.62 |
| 24 to 31 | 9.55 | 9.31 | 9.20 | 9.03 | 9.44 | 9.31 | 9.32 | 9.15 |

Worst noise figure over every state and 57 to 64 GHz at each corner, from the model of `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53):

| Corner | Equal to loss (dB) | At the corner temperature (dB) | State | Frequency (GHz) |
|---|---|---|---|---|
| typ | 14.18 | 14.32 at 27 C | 16 | 57 |
| slow_hot | 17.09 | 17.99 at 85 C | 16 | 57 |
| slow_cold | 13.14 | 12.24 at -40 C | 16 | 57 |
| fast_cold | 12.35 | 11.47 at -40 C | 16 | 57 |
| fast_cold_cap_low | 17.77 | 16.84 at -40 C | 16 | 57 |

The worst noise figure, taken as equal to loss, is 17.77 dB at fast_cold_cap_low in state 16 at 57 GHz.

The model's own figures at each corner, from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53):

| Corner | Agreement (deg) | Interaction (deg) | RMS phase error (deg) | RMS gain error (dB) | Worst loss (dB) |
|---|---|---|---|---|---|
| typ | 0.02 | -0.24 | 1.03 | 0.76 | 11.01 |
| slow_hot | 0.02 | -1.23 | 3.71 | 1.15 | 12.40 |
| slow_cold | 0.01 | 0.20 | 1.19 | 0.87 | 11.83 |
| fast_cold | 0.02 | 0.07 | 1.99 | 0.50 | 10.31 |
| fast_cold_cap_low | 0.02 | 1.47 | 3.15 | 0.87 | 11.18 |

## Switching, power and area

A word applied at the pins settles within 1 degree at 60 GHz after 3.45 ns at the worst corner (slow_hot), from the switching testbench (extracted banks, driver from its schematic). The static driver power is 17.3 nW at typ for the largest word (7) and 5.1 nW for the least, from the power testbench (extracted banks, driver from its schematic). Both come from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53).

| Corner | Settling time (ns) |
|---|---|
| typ | 2.75 |
| slow_hot | 3.45 |
| slow_cold | 3.43 |
| fast_cold | 2.07 |
| fast_cold_cap_low | 2.03 |

The core is the five banks. Their areas are taken from signoff's extraction in `signoff run signoff/core.toml` (commit a4e105f, 2026-12-21 00:40).

| Bank | Area (um2) |
|---|---|
| bank180 | 1039 |
| bank90 | 508 |
| bank45 | 771 |
| bank22 | 535 |
| bank11 | 425 |
| total | 3279 |

## Open items

Every item below stays open in signoff/pending, with its reason.

| Item | Reason |
|---|---|
| `stage90_band` | stage90 alone spans 80.3 to 108.0 degrees over 57 to 64 GHz at typical on the extracted bank, against 84 to 96; three reworks are recorded in the design failures (section 90 degree stage), and the switch resistance limits the slope of the reference state |
| `stage_match` | on the extracted banks stage180 (15.5 dB) and stage90 (17.6 dB) miss the -20 dB stage match at 60 GHz after retuning; the port return loss of the cascade holds 8.7 dB or more at every corner, and interaction between the stages moves the RMS phase error by -1.2 to +1.5 degrees against the 0.7 degree share of the plan |

The stretch row "RMS phase error over 32 states at the worst point of 57 to 64 GHz" of the islaps run is missed, at 15.24 deg (fast_cold_cap_low) against at most 8 deg.

## Plots

![Relative phase of the 32 states](datasheet_phase.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53). Drawn by islaps/datasheet.py.

![Insertion loss of the 32 states](datasheet_loss.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53). Drawn by islaps/datasheet.py.

![Return loss of every state at both ports](datasheet_match.png)

States testbench at typ (extracted), from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53). Drawn by islaps/datasheet.py.

![RMS phase and gain error at each corner](datasheet_errors.png)

States testbench at every corner (extracted), from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53). Drawn by islaps/datasheet.py.

![The five banks of the drawn core](core.png)

The drawn core, from the built GDS by layout/picture.py.

This datasheet is generated by islaps/datasheet.py from `signoff run signoff/islaps.toml` (commit a4e105f, 2026-12-21 00:53) and `signoff run signoff/core.toml` (commit a4e105f, 2026-12-21 00:40).
