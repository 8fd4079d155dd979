# First-cut sizing of the SKY130 block

This page records the first block, whose sizes were typed into the design description. The block is now sized by `ken-sizer size` from the tables (see the README), and the description holds no size. The first cut missed the offset row at sf and -40 C, which docs/crossings_sky130.md shows.

The first-cut sizes came from a hand calculation at the typical corner (tt, 27 C, 1.62 V, cload 10 pF, input common mode 0.3 vdd = 0.486 V). Every device figure below is a direct ngspice operating point of the chosen device with the kit's combined library, biased alone at the point it has in the amplifier. No square-law constant is used. `ken-sizer size designs/chopamp.toml --kit sky130` repeats these operating points, checks each step and writes the figures to build/sky130/predictions.md. The numbers here are from that run on 2026-12-25, at commit 8f2f412.

The method is the six-step procedure for the two-stage op-amp of "Low Power Low Voltage Amplifier for Removal of Offset and Noise" (Section 4.1.1), with the choppers and the SKY130 headroom added.

## Devices and currents

| Role | Device | W / L (um) | Fingers | Current |
|---|---|---|---|---|
| Input pair M1, M2 | pfet_01v8, body at the tail | 160 / 1 | 16 | 2.9 uA each |
| Mirror M3, M4 | nfet_01v8 | 2 / 8 | 1 | 2.9 uA each |
| Bias diode M8 | pfet_01v8 | 20 / 2 | 4 | 3 uA (reference) |
| Tail M5 | pfet_01v8 | 40 / 2 | 8 | 5.8 uA |
| Second-stage load M7 | pfet_01v8 | 160 / 2 | 32 | 24 uA |
| Second stage M6 | nfet_01v8 | 16 / 8 | 8 | 24 uA |
| Nulling device MR | nfet_01v8, gate at vdd | 1.2 / 2 | 1 | none |
| Miller capacitor C1 | cap_mim_m3_1 | 38 x 38, three in parallel | | |
| Input switches | nfet_01v8 and pfet_01v8 | 1 / 0.15 each | 1 | |
| Output switches | nfet_01v8 and pfet_01v8 | 1 / 0.15 each | 1 | |
| Phase inverters | nfet_01v8 0.42 / 0.15, pfet_01v8 1 / 0.15 | | 1 | |

The reference current of 3 uA is a value of the design description. The testbench sinks it from ibias, and the supply current counts it.

## Noise sets the first-stage current

The specification allows 60 nV/rtHz at the 50 kHz chopping frequency with the choppers held. The pair runs in weak inversion, where each device's thermal current noise is close to 2 q ID, so the pair alone gives about sqrt(4 q / ID) / (gm/ID) at the input. At 1.5 uA per device and gm/ID = 17.4 (operating point of a 50 / 1 device) that is 37 nV/rtHz before the mirror and the flicker noise are added. A trial at that current gave 83 nV/rtHz on the schematic, dominated by the flicker noise of a short mirror. The pair current was therefore doubled and the mirror made long and narrow (2 / 8), which lowers gm3 / gm1 and raises the mirror's gate area. The schematic then gives 41 nV/rtHz at 50 kHz, from an ngspice `.noise` run at tt of the first-cut netlist in the ac bench's configuration (choppers held in phase 1) on 2026-12-25. The noise bench of the specification, built since, gives 40.9 nV/rtHz at tt on the schematic and on the extracted netlist (docs/datasheet_sky130.md).

## The six steps

| Step | Rule | Figures at tt | Holds |
|---|---|---|---|
| 1 | Cc at least 0.22 CL | Cc = 8.73 pF = 0.87 CL | yes |
| 2 | I5 = SR Cc | SR Cc = 4.37 uA for 0.5 V/us, I5 = 5.83 uA | yes |
| 3 | VSD1 = vcm + VSG1 - VGS3 above VDSsat1 | 0.532 V against 0.050 V | yes |
| 4 | gm1 = GB Cc | gm1 = 52.7 uS, GB = 0.96 MHz, A1 = 48.0 dB | yes |
| 5 | VSD5 = vdd - vcm - VSG1 above VDSsat5 | 0.225 V against 0.098 V | yes |
| 6 | gm6 at least 2.2 gm1 CL / Cc | 139 uS against 133 uS, I6 = 23.8 uA, I7 = 24.0 uA | yes |

Step 1 takes Cc well above 0.22 CL. A larger Cc lowers the gain-bandwidth at the doubled pair current, so step 6 is met with 24 uA in the second stage instead of about 34 uA. Step 2 then holds with margin for a slew rate of 0.5 V/us, which is ample for a bridge signal.

Step 5 is the binding one on SKY130. pfet_01v8 has a threshold near 1 V, and the input common mode is only 0.486 V, so the tail is left with 0.225 V at tt. The pair is made wide (160 / 1) to keep it in weak inversion, which lowers VSG1, and the tail is made wide for a low saturation voltage. The operating points at every locked corner give the following margins:

| Corner | VSD5 (V) | VDSsat5 (V) | Tail margin (V) | VSD1 (V) | VDSsat1 (V) |
|---|---|---|---|---|---|
| tt | 0.225 | 0.098 | +0.127 | 0.532 | 0.050 |
| ss_hot | 0.399 | 0.117 | +0.282 | 0.336 | 0.064 |
| ff_cold | 0.099 | 0.083 | +0.016 | 0.677 | 0.040 |
| sf | 0.183 | 0.098 | +0.085 | 0.604 | 0.050 |
| fs | 0.267 | 0.097 | +0.169 | 0.460 | 0.050 |

At ff_cold the tail keeps only 16 mV above the model's saturation voltage. A pair of 50 / 1 with 1.5 uA per device left 6 mV there, and 80 / 1 with 2.9 uA per device left -5 mV. The sizer does not check the crossings yet, because their tables are not built. The benches were run there (docs/crossings_sky130.md), and sf at -40 C leaves the tail 57 mV of VSD.

In step 6 the balance condition sets M6 from M3. M6 carries I7 / I3 = 8.2 times the mirror current at the same length and finger width, so VGS6 equals VGS3 and the first-stage drains sit at the same voltage in both chopping phases. The operating points give I6 = 23.8 uA against I7 = 24.0 uA. A load of 160 / 1 gave 25.9 uA against a wanted 18 uA in an earlier trial, so the load keeps the bias diode's length.

## Compensation

The nulling device is an NMOS with its gate at vdd, between the Miller capacitor and the output. At the output's level (0.486 V) it has about 0.5 V of overdrive, where at the M6 gate (0.86 V) it had almost none and its resistance rose from 16 kOhm to 88 kOhm across the corners. Rz is chosen near (1 + (CL + C1) / Cc) / gm6, which puts the left-half-plane zero near the second pole, rather than at 1/gm6, which only removes the right-half-plane zero.

| Quantity | Value at tt |
|---|---|
| Rz (operating point, 1 mV across) | 15.5 kOhm |
| 1 / gm6 | 7.19 kOhm |
| C1 (cgg6) | 0.74 pF |
| Second pole gm6 Cc / (2 pi (C1 CL + Cc (C1 + CL))) | 1.91 MHz |
| Output-switch on-resistance at 0.86 V | 52 kOhm |
| Input-switch on-resistance at 0.486 V | 2.1 kOhm |

The phase margin is predicted as 90 degrees less the second pole and the pole of Rz with C1, plus the left-half-plane zero. The output switches pass nodes at VGS3, where the NMOS has little drive and the PMOS none. Their resistance with the mirror gates (about 0.26 pF) makes a pole near 12 MHz, well above the 0.96 MHz gain-bandwidth.

## Predictions

| Figure | Hand prediction at tt | ngspice, schematic, tt |
|---|---|---|
| DC gain | 88.7 dB | 88.5 dB |
| Phase margin | 83.1 deg | 81.3 deg |
| Supply current | 32.8 uA (Iref + I5 + I7) | 32.8 uA |

The ngspice column is from `signoff sim signoff/chopamp_sky130.toml ac --corner tt --schematic` and the same for the op bench, run on the first-cut schematic. The figures after extraction are in the datasheet.
