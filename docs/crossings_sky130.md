# Crossings of the SKY130 chopped amplifier

This study was run on the first-cut block. The block sized from the tables meets both misses below, and the two crossings are corners of signoff/chopamp_sky130.toml (docs/datasheet_sky130.md). Its own run at all fourteen crossings is at the end of this page.

The SKY130 chopped amplifier is signed off at five locked corners (tt, ss_hot, ff_cold, sf and fs), all at the minimum supply of 1.62 V. The specification's ranges also allow every process corner at either end of the temperature range, and the resistors and capacitors at either end against the transistors. This study runs every bench once at those crossings on the netlist extracted from the layout, without mismatch, and compares each figure with its row in signoff/chopamp_sky130.limits.toml.

## Runs

Two runs make up the study. The first takes the locked corners to -40 C and 125 C, so the passives follow the transistors (high with ss, low with ff, nominal with tt, sf and fs). Note that ss at 125 C and ff at -40 C are the locked corners ss_hot and ff_cold themselves, and they are kept in the tables for comparison. The second run uses studies/crossings_sky130.toml, a copy of signoff/chopamp_sky130.toml with the same limits, cell and benches and four more corners: ss with resistors and capacitors low, and ff with both high, each at -40 C and 125 C and at 1.62 V.

```
signoff sim signoff/chopamp_sky130.toml ac noise op offset yield rejection \
    --samples 0 --at temp=-40,125 --out build/studies/crossings -j 4
signoff sim studies/crossings_sky130.toml ac noise op offset yield rejection \
    --corner ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot \
    --samples 0 --out build/studies/crossings_rc -j 4
```

Both runs were made on 2026-12-25 between 05:47 and 05:50 UTC at commit fc3b1df, with the decks in build/benches/sky130/ (built at 05:45 UTC) and the layout build/gds/sky130/chopamp.gds (built at 05:28 UTC). Neither file changed during the runs. You can repeat them with studies/crossings.sh, which also makes the run at the nominal clock described under the offset miss below. Every figure below is read from the run.log of its bench under build/studies/crossings/spec/ or build/studies/crossings_rc/spec/.

## Results

Figures that miss their row are in bold. The yield pass is the figure of one run of the yield deck with no mismatch, and it is 0 wherever one of the deck's own checks fails.

| Process | Temperature | R and C | Gain (dB) | Phase margin (deg) | idd (uA) | Noise at fchop (nV/rtHz) | vos (uV) | Yield pass |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | nominal | 92.5 | 68.5 | 32.4 | 36.3 | 53.7 | 1 |
| ss | -40 C | high | 92.3 | 62.3 | 32.2 | 37.1 | 74.5 | 1 |
| ss | -40 C | low | 92.3 | **53.6** | 32.2 | 37.0 | 74.5 | **0** |
| ff | -40 C | low | 92.6 | 71.1 | 32.5 | 35.8 | 38.1 | 1 |
| ff | -40 C | high | 92.6 | 78.0 | 32.5 | 35.8 | 38.1 | 1 |
| sf | -40 C | nominal | 92.5 | 77.9 | 31.5 | 39.3 | **135.9** | **0** |
| fs | -40 C | nominal | 92.1 | 79.2 | 32.7 | 35.6 | 31.8 | 1 |
| tt | 125 C | nominal | 79.4 | 82.8 | 33.0 | 45.2 | 32.6 | 1 |
| ss | 125 C | high | 78.8 | 88.4 | 33.0 | 45.6 | 36.6 | 1 |
| ss | 125 C | low | 78.8 | 80.3 | 33.0 | 45.4 | 36.6 | 1 |
| ff | 125 C | low | 80.0 | 77.0 | 33.1 | 45.0 | 27.7 | 1 |
| ff | 125 C | high | 80.0 | 84.4 | 33.1 | 45.1 | 27.7 | 1 |
| sf | 125 C | nominal | 80.7 | 80.7 | 33.0 | 45.2 | 26.0 | 1 |
| fs | 125 C | nominal | 77.5 | 85.2 | 33.1 | 45.3 | 40.0 | 1 |

The second table holds the output extremes of the offset bench over its averaging window, the rejection figures of the two stretch rows and the operating point of the tail and of the first-stage output. The ripple is out_max less out_min at the output, so it is 100 times its input-referred value.

| Process | Temperature | R and C | out_min (V) | out_max (V) | Ripple (mV p-p) | PSRR (dB) | CMRR (dB) | Tail VSD (mV) | o1 less gm (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | nominal | 0.4908 | 0.4919 | 1.13 | **68.2** | **58.7** | 91 | 15.1 |
| ss | -40 C | high | 0.4928 | 0.4940 | 1.13 | **65.1** | **55.4** | 80 | 19.9 |
| ss | -40 C | low | 0.4928 | 0.4941 | 1.36 | **65.1** | **55.4** | 80 | 19.9 |
| ff | -40 C | low | 0.4892 | 0.4903 | 1.11 | **71.5** | **62.4** | 103 | 11.8 |
| ff | -40 C | high | 0.4894 | 0.4902 | 0.86 | **71.5** | **62.4** | 103 | 11.8 |
| sf | -40 C | nominal | 0.4988 | 0.5004 | 1.56 | **58.4** | **49.9** | 57 | 36.8 |
| fs | -40 C | nominal | 0.4886 | 0.4899 | 1.23 | **76.6** | **70.0** | 132 | 8.5 |
| tt | 125 C | nominal | 0.4887 | 0.4898 | 1.10 | 84.6 | **79.9** | 413 | 6.0 |
| ss | 125 C | high | 0.4891 | 0.4903 | 1.19 | 84.9 | **78.4** | 400 | 6.3 |
| ss | 125 C | low | 0.4891 | 0.4903 | 1.21 | 84.9 | **78.6** | 400 | 6.3 |
| ff | 125 C | low | 0.4882 | 0.4892 | 1.05 | 84.8 | **81.2** | 425 | 5.6 |
| ff | 125 C | high | 0.4882 | 0.4892 | 1.00 | 84.8 | **80.9** | 425 | 5.6 |
| sf | 125 C | nominal | 0.4880 | 0.4890 | 0.97 | 82.2 | **86.7** | 370 | 6.3 |
| fs | 125 C | nominal | 0.4894 | 0.4906 | 1.28 | 84.7 | **73.8** | 455 | 5.7 |

The tail VSD and the o1 shift come from no separate run. ngspice prints the DC operating point of the offset bench before its transient ("Initial Transient Solution" in each offset run.log), which is the closed loop in phase 1 with ph1 high. The tail VSD is vdd less v(xdut.tail), and the o1 shift is v(xdut.o1) less v(xdut.gm), the mirror gate.

## Misses

Two binding rows miss, each at one crossing:

- The offset row at sf and -40 C, with 135.9 uV without any mismatch.
- The phase margin row at ss and -40 C with resistors and capacitors low, with 53.6 deg.

The yield deck fails at both crossings for the same reasons, because it repeats the offset and ac checks on its own instance. Gain, supply current and noise hold at every crossing. Of the stretch rows, PSRR misses at every crossing at -40 C (58.4 dB to 76.6 dB) and holds at 125 C, and CMRR misses at all fourteen (49.9 dB to 86.7 dB).

## Offset at sf and -40 C

The input common mode is 0.3 of the supply (0.486 V), and the tail node sits one pair VSG above it. At -40 C the PMOS thresholds are at their highest. In the kit's sf parameters the PMOS threshold is also 37 mV higher in magnitude than at tt (10 mV at ss), so the tail node rises to 1.563 V and leaves the tail transistor M5 only 57 mV of VSD. M5 then leaves saturation and loses current. The supply current at this crossing is 31.5 uA against 32.4 uA at tt and -40 C.

The second stage is not chopped. The first stage is balanced when VGS6 equals VGS3, but M6 still has to sink the load current of M7, which is mirrored from ibias and does not follow the tail. With less tail current the mirror gate falls, while o1 has to stay near the VGS that M6 needs, so o1 settles 36.8 mV away from the mirror gate. That step, divided by the first-stage gain, appears at the input as an offset. It arises behind the output chopper, so chopping does not remove it.

The offset follows this shift at every cold crossing, from 31.8 uV at 8.5 mV (fs) to 135.9 uV at 36.8 mV (sf). PSRR and CMRR are also lowest where the tail has the least VSD, which points to the same cause. At 125 C the thresholds are lower, the tail keeps 370 mV to 455 mV, and the shift stays near 6 mV at every process corner.

The decks run at the bench clock of the design description (gap 50 ns, asymmetry +0.002). At the nominal clock (gap 100 ns, equal on-times) the offset at -40 C is 127.9 uV at sf, 67.5 uV at ss with high passives and 47.4 uV at tt, about 8 uV lower than in the table above. These figures come from a third run on 2026-12-25 at 06:10 UTC at commit 6e6352d, with the same decks and layout:

```
signoff sim signoff/chopamp_sky130.toml offset --corner tt,ss_hot,sf \
    --samples 0 --at temp=-40 --at gap=1e-7 --at asym=0 --out build/studies/crossings_gap100 -j 3
```

## Phase margin at ss and -40 C with low passives

With resistors and capacitors low, the Miller capacitor is at its smallest. The unity-gain frequency rises from 624 kHz (passives high) to 745 kHz against the same slow, cold output stage, and the phase margin falls from 62.3 deg to 53.6 deg. No locked corner combines slow transistors with low passives, because ss_hot carries them high.

## The block sized from the tables

The same crossings were run on the extracted netlist of the block that `ken-sizer size` chose (pair 320/0.75 um, commit e091a4e), with the ac, noise and offset benches and no mismatch: `signoff sim signoff/chopamp_sky130.toml ac noise offset --corner tt,ss_hot,ff_cold,sf,fs --samples 0 --at temp=-40,125`, and the four passive crossings of studies/crossings_sky130.toml. Every row holds at every crossing.

| Crossing | Gain (dB) | Phase margin (deg) | Offset (uV) |
|---|---|---|---|
| tt, -40 C | 91.98 | 73.19 | 46.4 |
| tt, 125 C | 87.85 | 77.71 | 43.3 |
| ss, -40 C | 92.09 | 71.46 | 50.9 |
| ss, 125 C | 87.91 | 82.16 | 45.1 |
| ff, -40 C | 91.86 | 70.50 | 41.0 |
| ff, 125 C | 87.78 | 72.87 | 40.3 |
| sf, -40 C | 92.20 | 74.10 | 57.0 |
| sf, 125 C | 88.63 | 76.47 | 40.6 |
| fs, -40 C | 91.68 | 64.52 | 44.4 |
| fs, 125 C | 86.75 | 78.96 | 45.8 |
| ss, -40 C, res and cap low | 92.09 | 63.75 | 50.8 |
| ss, 125 C, res and cap low | 87.91 | 74.52 | 45.0 |
| ff, -40 C, res and cap high | 91.85 | 76.57 | 41.1 |
| ff, 125 C, res and cap high | 87.78 | 80.00 | 40.3 |

Noise lies between 36.3 and 46.1 nV/rtHz. The offset is about 28 uV higher than on the schematic (14.9 uV at tt), which the sizer does not predict and signoff/pending lists.


## The block with sized switches and shielded clock tracks

The sizer now sizes the switches (input 0.42 um, output 1.5 um) and the layout shields the clock tracks. The same crossings were run on the extracted netlist of commit 387b3dc with studies/crossings_sized.sh (ac, noise and offset, no mismatch). Every row holds at every crossing, and the phase margin is least at ss, -40 C with low passives, which sign-off holds as the corner ss_cold_rc_low.

| Crossing | Gain (dB) | Phase margin (deg) | Noise (nV/rtHz) | Offset (uV) |
|---|---|---|---|---|
| tt, -40 C | 91.98 | 73.11 | 38 | 24.6 |
| tt, 125 C | 87.72 | 76.39 | 47 | 16.6 |
| ss, -40 C | 92.09 | 73.51 | 39 | 28.2 |
| ss, 125 C | 87.77 | 80.28 | 49 | 18.5 |
| ff, -40 C | 91.86 | 69.92 | 37 | 20.7 |
| ff, 125 C | 87.65 | 71.80 | 47 | 14.8 |
| sf, -40 C | 92.20 | 73.58 | 38 | 34.5 |
| sf, 125 C | 88.50 | 75.47 | 47 | 13.8 |
| fs, -40 C | 91.68 | 67.35 | 39 | 22.5 |
| fs, 125 C | 86.62 | 77.00 | 49 | 19.1 |
| ss, -40 C, res and cap low | 92.09 | 66.02 | 39 | 28.2 |
| ss, 125 C, res and cap low | 87.77 | 72.35 | 49 | 18.5 |
| ff, -40 C, res and cap high | 91.85 | 76.10 | 37 | 20.7 |
| ff, 125 C, res and cap high | 87.65 | 79.03 | 47 | 14.8 |

The ss rows at -40 C and 125 C take the passives of the locked corner ss_hot (res and cap high). The offset was read from the offset bench's run logs, because the passive crossings have no offset row of their own.

## The block with a nulling device of one table finger

The predictions were repaired (phase margin at the loop's crossover, flicker at fchop along the measured slope, finger width checked on every lookup), so the sizer now draws the nulling device as one 5 um finger of length 5.04 um and takes input switches of 0.75 um. The same crossings were run on the extracted netlist of commit f3fec30 with studies/crossings_sized.sh (`JOBS=6`), on 2026-12-25 from 19:37 to 19:39 UTC with the decks and layout that its sign-off run built. Every row holds at every crossing. The phase margin is least at ss, -40 C with low passives (68.8 deg), which sign-off holds as the corner ss_cold_rc_low, and at ff, -40 C (69.0 deg), the locked corner ff_cold.

| Crossing | Gain (dB) | Phase margin (deg) | Noise (nV/rtHz) | Offset (uV) |
|---|---|---|---|---|
| tt, -40 C | 91.98 | 72.51 | 37 | 22.3 |
| tt, 125 C | 87.79 | 76.70 | 46 | 15.8 |
| ss, -40 C | 92.09 | 75.20 | 37 | 26.2 |
| ss, 125 C | 87.85 | 80.66 | 47 | 17.0 |
| ff, -40 C | 91.86 | 69.04 | 37 | 18.9 |
| ff, 125 C | 87.72 | 72.33 | 46 | 14.8 |
| sf, -40 C | 92.20 | 72.23 | 37 | 32.7 |
| sf, 125 C | 88.58 | 75.62 | 46 | 13.7 |
| fs, -40 C | 91.68 | 72.06 | 37 | 20.9 |
| fs, 125 C | 86.69 | 77.81 | 46 | 18.8 |
| ss, -40 C, res and cap low | 92.09 | 68.83 | 37 | 26.2 |
| ss, 125 C, res and cap low | 87.85 | 73.15 | 47 | 17.0 |
| ff, -40 C, res and cap high | 91.85 | 74.99 | 37 | 18.9 |
| ff, 125 C, res and cap high | 87.72 | 79.49 | 46 | 14.8 |

The figures are read from build/studies/crossings_sized/spec/values.csv and build/studies/crossings_sized_rc/spec/values.csv, and the offset of the passive crossings from the run.log of each offset run.
