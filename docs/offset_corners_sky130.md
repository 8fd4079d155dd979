# Offset and yield of the SKY130 chopped amplifier at every corner

The chopped amplifier removes the offset of its input pair and mirror, and what remains is judged by two mismatch rows of signoff/chopamp_sky130.limits.toml. The offset row takes the 3-sigma band of vos over 50 samples, and the yield row takes the share of samples that meet every binding row. Sign-off runs both at tt only. This study runs them with 50 samples at each locked corner and each crossing corner on the netlist extracted from the layout, at 1.62 V and at the bench clock of the design description (gap 50 ns, asymmetry +0.002). The block as built is covered first, and the first-cut block of the earlier run follows.

## Block sized from the tables

The block was run twice with studies/offset_corners.sh, which takes the two crossing corners of signoff/chopamp_sky130.toml as well. The run of the block as built comes first.

### Block of commit f8c0b71

The block of commit f8c0b71 (pair 320/0.75 um, input switches 0.75 um, output switches 4 um, nulling device 5/5.04 um, clock tracks shielded) was run on a clean clone of that commit, after its CI run, with seven jobs:

```
JOBS=7 sh studies/offset_corners.sh
```

The run was made on 2026-12-25 from 21:30 to 22:00 UTC, and the decks in build/benches/sky130/ and the layout kept the same checksums from before the run to its end. The tables below were printed by studies/offset_summary.py from the run logs of each sample, with the sizer's ripple from build/sky130/corners.json.

| Corner | Mean (uV) | Sigma (uV) | 3-sigma least (uV) | 3-sigma greatest (uV) | Yield | Inside the limits |
|---|---|---|---|---|---|---|
| tt | 16.5 | 6.7 | -3.6 | 36.7 | 1.00 | yes |
| ss_hot | 17.6 | 7.7 | -5.4 | 40.7 | 1.00 | yes |
| ff_cold | 19.7 | 6.3 | 0.9 | 38.5 | 1.00 | yes |
| sf | 15.6 | 6.5 | -3.9 | 35.1 | 1.00 | yes |
| fs | 18.7 | 7.0 | -2.5 | 39.8 | 1.00 | yes |
| sf_cold | 33.7 | 5.9 | 16.0 | 51.3 | 1.00 | yes |
| ss_cold_rc_low | 27.3 | 6.1 | 8.9 | 45.7 | 1.00 | yes |

Every corner is inside the offset row and every sample passes the yield deck. The band at tt equals the one that sign-off measured at commit f3fec30, whose block is the same. Over the 350 samples of the yield deck the least phase margin is 68.2 deg (ss_cold_rc_low) and the greatest noise at fchop 47.3 nV/rtHz (ss_hot).

| Corner | Mean ripple (mV p-p) | Greatest ripple (mV p-p) | 3 times the rms ripple (mV p-p) | Sizer's 3-sigma ripple (mV p-p) | Least out_min (V) | Greatest out_max (V) |
|---|---|---|---|---|---|---|
| tt | 25.0 | 72.0 | 93.5 | 122.2 | 0.451 | 0.523 |
| ss_hot | 20.6 | 57.8 | 77.4 | 99.0 | 0.458 | 0.516 |
| ff_cold | 31.5 | 92.0 | 117.9 | 155.4 | 0.441 | 0.533 |
| sf | 25.0 | 72.0 | 93.6 | 122.0 | 0.451 | 0.523 |
| fs | 24.9 | 72.0 | 93.4 | 122.3 | 0.451 | 0.523 |
| sf_cold | 27.6 | 80.4 | 103.1 | 135.2 | 0.448 | 0.529 |
| ss_cold_rc_low | 31.1 | 90.7 | 116.3 | not sized there | 0.443 | 0.533 |

Here the sizer's 3-sigma ripple is 28 to 32 % above three times the rms ripple of the samples, where it was 9 to 10 % above on the block of commit 4b36416 below. The sizer's figure did not change between the two blocks (the pair and the loop's bandwidth are the same). Two parts of the gap are known. The yield deck's unity-gain frequency at tt is 871 to 933 kHz against the 978 kHz that the ripple takes, and the ripple grows nearly in proportion to it at this clock, which accounts for about 8 %. The rms of 50 samples has a standard error of about 10 %. The sigma of vos fell in the same way as the ripple (6.7 against 8.5 uV at tt). The input switches and the nulling device changed between the two blocks, so the two runs' samples are not the same dies. This study does not separate a change of the draws from a change of the design. The ripple's formula is checked on its own against ngspice with 2 mV planted at one gate (tests/test_miller.py, 119.2 mV predicted against 116.9 mV). The sizer's figure is the larger, so it errs on the side of the output swing.

### Block of commit 4b36416

The block of commit 4b36416 (pair 320/0.75 um, input switches 1 um, output switches 4 um, nulling device 2.04/2 um, clock tracks shielded) was run with six jobs:

```
signoff sim signoff/chopamp_sky130.toml offset yield \
    --corner tt,ss_hot,ff_cold,sf,fs,sf_cold,ss_cold_rc_low --samples 50 --out build/studies/offset_corners_sized -j 6
```

The run was made on 2026-12-25 from 15:00 to 15:42 UTC with HEAD at commit 56b3042, whose sources are those of 4b36416, and the decks in build/benches/sky130/ and the layout kept the same checksums from before the run to its end. The tables below were printed by studies/offset_summary.py from the run logs of each sample, with the sizer's ripple from build/sky130/corners.json.

| Corner | Mean (uV) | Sigma (uV) | 3-sigma least (uV) | 3-sigma greatest (uV) | Yield | Inside the limits |
|---|---|---|---|---|---|---|
| tt | 14.9 | 8.5 | -10.6 | 40.4 | 1.00 | yes |
| ss_hot | 16.1 | 9.6 | -12.8 | 45.0 | 1.00 | yes |
| ff_cold | 18.1 | 8.1 | -6.2 | 42.3 | 1.00 | yes |
| sf | 14.1 | 8.3 | -10.7 | 38.9 | 1.00 | yes |
| fs | 17.2 | 8.9 | -9.4 | 43.9 | 1.00 | yes |
| sf_cold | 32.5 | 7.6 | 9.7 | 55.2 | 1.00 | yes |
| ss_cold_rc_low | 26.4 | 7.8 | 3.0 | 49.8 | 1.00 | yes |

Every corner is inside the offset row and every sample passes the yield deck. The band at tt equals the one that sign-off measured at commit 4b36416. Over the 350 samples of the yield deck the least phase margin is 70.4 deg (ff_cold) and the greatest noise at fchop 46.7 nV/rtHz (ss_hot).

The peak-to-peak ripple of one sample is proportional to the magnitude of its unchopped offset, so three times the rms ripple over the samples stands beside the sizer's 3-sigma ripple. The sizer predicts it within 10 % at every corner it sizes (ss_cold_rc_low is a sign-off corner, not one of the sizer's crossings).

| Corner | Mean ripple (mV p-p) | Greatest ripple (mV p-p) | 3 times the rms ripple (mV p-p) | Sizer's 3-sigma ripple (mV p-p) | Least out_min (V) | Greatest out_max (V) |
|---|---|---|---|---|---|---|
| tt | 28.5 | 136.9 | 111.3 | 122.2 | 0.419 | 0.556 |
| ss_hot | 23.3 | 113.2 | 90.9 | 99.0 | 0.431 | 0.544 |
| ff_cold | 36.1 | 173.0 | 141.2 | 155.4 | 0.402 | 0.575 |
| sf | 28.6 | 136.9 | 111.4 | 122.0 | 0.419 | 0.556 |
| fs | 28.4 | 136.8 | 111.1 | 122.3 | 0.419 | 0.556 |
| sf_cold | 31.6 | 150.8 | 123.5 | 135.2 | 0.414 | 0.565 |
| ss_cold_rc_low | 35.6 | 170.8 | 139.2 | not sized there | 0.404 | 0.574 |

An earlier run of this study, on the block with input switches of 0.42 um and output switches of 1.5 um (commit e361c8b), had a yield of 0.98 at ss_cold_rc_low. Sample 5 there had a phase margin of 52.1 deg. Its input switch had a threshold 172 mV above the nominal 0.976 V, and its resistance was 60 kOhm against 8.5 kOhm, so the pole at the pair's gate took 14 deg. With that switch bypassed the sample's phase margin was 66.1 deg. The sizer now sizes every switch with its threshold 3 sigma high (README, Sizing), and the same sample has 71.3 deg.

## First-cut block

### Run

```
signoff sim signoff/chopamp_sky130.toml offset yield \
    --corner tt,ss_hot,ff_cold,sf,fs --samples 50 --out build/studies/offset_corners -j 4
```

The run was made on 2026-12-25 from 05:53 to 06:10 UTC. HEAD was commit 3947d5b when it started, and the decks in build/benches/sky130/ and the layout build/gds/sky130/chopamp.gds kept the same checksums from before the run to its end. You can repeat it with studies/offset_corners.sh.

### Results

The 3-sigma band is the one that signoff wrote to build/studies/offset_corners/spec/values.csv. The mean and sigma were computed from the vos of the 50 per-sample run.log files of the offset bench at each corner (sample standard deviation), and they give the same band. The yield is the mean of pass over the 50 run.log files of the yield bench. Each sample number has the same seed at every corner, and the yield deck's vos equals the offset deck's in every sample.

| Corner | Mean (uV) | Sigma (uV) | 3-sigma least (uV) | 3-sigma greatest (uV) | Yield | Inside the limits |
|---|---|---|---|---|---|---|
| tt | 25.2 | 9.0 | -2.0 | 52.3 | 1.00 | yes |
| ss_hot | 36.8 | 12.1 | 0.6 | 73.0 | 1.00 | yes |
| ff_cold | 40.5 | 9.1 | 13.3 | 67.7 | 1.00 | yes |
| sf | 24.7 | 8.4 | -0.5 | 50.0 | 1.00 | yes |
| fs | 26.9 | 9.4 | -1.2 | 55.0 | 1.00 | yes |

Every corner is inside the offset row, and every sample at every corner passes the yield deck. The widest band is at ss_hot, where sigma is largest. The band at ff_cold sits highest (least bound 13.3 uV), because its offset without mismatch is the largest of the locked corners (38.1 uV in docs/clock_sky130.md). The mean at each corner lies within 2.5 uV of its figure without mismatch in that document, so the mismatch spreads the offset about a systematic part that the chopping does not remove.

Without mismatch the output ripple is about 1 mV peak to peak (docs/clock_sky130.md), so nearly all of the ripple below comes from mismatch, which the chopping turns into a square wave and the Miller capacitor into a triangle at the output. The table gives the peak-to-peak value at the output (out_max less out_min of each sample) over the averaging window.

| Corner | Mean ripple (mV p-p) | Greatest ripple (mV p-p) | Least out_min (V) | Greatest out_max (V) |
|---|---|---|---|---|
| tt | 34.7 | 87.1 | 0.4455 | 0.5325 |
| ss_hot | 27.7 | 70.4 | 0.4551 | 0.5255 |
| ff_cold | 44.7 | 111.6 | 0.4348 | 0.5464 |
| sf | 34.7 | 87.1 | 0.4454 | 0.5325 |
| fs | 35.1 | 87.7 | 0.4452 | 0.5329 |

The yield deck also shows how far the other binding rows are from their limits. Over the 250 samples the least phase margin is 66.9 deg (ff_cold), the least gain 78.2 dB (ss_hot), the greatest noise at fchop 46.2 nV/rtHz (ss_hot) and the greatest supply current 34.1 uA (fs).
