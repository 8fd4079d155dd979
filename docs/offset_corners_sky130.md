# Offset and yield of the SKY130 chopped amplifier at every locked corner

The chopped amplifier removes the offset of its input pair and mirror, and what remains is judged by two mismatch rows of signoff/chopamp_sky130.limits.toml. The offset row takes the 3-sigma band of vos over 50 samples, and the yield row takes the share of samples that meet every binding row. Sign-off runs both at tt only. This study runs them with 50 samples at each of the five locked corners on the netlist extracted from the layout, at 1.62 V and at the bench clock of the design description (gap 50 ns, asymmetry +0.002).

## Run

```
signoff sim signoff/chopamp_sky130.toml offset yield \
    --corner tt,ss_hot,ff_cold,sf,fs --samples 50 --out build/studies/offset_corners -j 4
```

The run was made on 2026-12-25 from 05:53 to 06:10 UTC. HEAD was commit 3947d5b when it started, and the decks in build/benches/sky130/ and the layout build/gds/sky130/chopamp.gds kept the same checksums from before the run to its end. You can repeat it with studies/offset_corners.sh.

## Results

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
