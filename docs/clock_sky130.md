# Bench clock of the SKY130 chopped amplifier

The chopped amplifier takes two non-overlapping phases, ph1 and ph2, from its testbench. The design description (designs/chopamp.toml, [application]) allows a gap of 50 ns to 200 ns between them and on-times that differ by up to 0.2 % of the chop period. The offset and yield decks take both as parameters: gap in seconds and asym as a share of the period, where asym > 0 keeps ph1 on longer than ph2. The closed-loop benches run at one end of each range, set as `bench_clock` in the description (gap 50 ns, asymmetry +0.002). This study runs the offset bench at all four ends and shows which one gives the largest offset.

## Runs

Every run uses the offset bench on the netlist extracted from the layout, at 1.62 V.

| Folder | Corners | Mismatch | Gap | Asymmetry | Made |
|---|---|---|---|---|---|
| build/studies/clock | tt, ss_hot, ff_cold, sf, fs | none | 50 ns, 200 ns | +0.002, -0.002 | 2026-12-25 05:42 UTC |
| build/studies/clock_mc | tt | 50 samples | 50 ns | +0.002, -0.002 | 2026-12-25 05:42 to 05:45 UTC |
| build/studies/clock_mc200 | tt | 50 samples | 200 ns | +0.002, -0.002 | 2026-12-25 05:50 to 05:53 UTC, commit fc3b1df |

The first two folders were made while HEAD was a689572 and the benches that commit e0a3026 added were not yet committed. Their decks differ from the decks of e0a3026 only in the default gap (200 ns), which every run sets with `--at`, and their extracted netlist is the same as that of the third run. The folders do not record their command line. studies/clock.sh holds the commands that give the same settings, and the third one made build/studies/clock_mc200:

```
signoff sim signoff/chopamp_sky130.toml offset --corner tt --samples 50 \
    --at gap=2e-7 --at asym=0.002,-0.002 --out build/studies/clock_mc200 -j 4
```

Each sample number uses the same seed at every gap and asymmetry, so the four mismatch sets can be compared sample by sample.

## Without mismatch

The figures are vos and the peak-to-peak output ripple (out_max less out_min) from each run.log in build/studies/clock/spec/offset/.

| Corner | Gap (ns) | Asymmetry | vos (uV) | Ripple (mV p-p) |
|---|---|---|---|---|
| tt | 50 | +0.002 | 24.36 | 1.00 |
| tt | 50 | -0.002 | 24.36 | 1.00 |
| tt | 200 | +0.002 | 12.90 | 1.88 |
| tt | 200 | -0.002 | 12.91 | 1.88 |
| ss_hot | 50 | +0.002 | 36.59 | 1.19 |
| ss_hot | 50 | -0.002 | 36.59 | 1.19 |
| ss_hot | 200 | +0.002 | 23.55 | 1.92 |
| ss_hot | 200 | -0.002 | 23.57 | 1.92 |
| ff_cold | 50 | +0.002 | 38.07 | 1.11 |
| ff_cold | 50 | -0.002 | 38.07 | 1.11 |
| ff_cold | 200 | +0.002 | 28.66 | 2.10 |
| ff_cold | 200 | -0.002 | 28.70 | 2.10 |
| sf | 50 | +0.002 | 23.57 | 1.05 |
| sf | 50 | -0.002 | 23.57 | 1.05 |
| sf | 200 | +0.002 | 9.39 | 2.25 |
| sf | 200 | -0.002 | 9.45 | 2.25 |
| fs | 50 | +0.002 | 26.45 | 1.18 |
| fs | 50 | -0.002 | 26.45 | 1.18 |
| fs | 200 | +0.002 | 16.88 | 1.67 |
| fs | 200 | -0.002 | 16.87 | 1.65 |

The 50 ns gap gives the larger offset at every corner, by 9.4 uV (ff_cold) to 14.2 uV (sf). The sign of the asymmetry moves vos by less than 0.1 uV, because without mismatch the input pair has no offset for the unequal on-times to leave behind. Note that the 200 ns gap raises the ripple without mismatch by a factor of 1.4 (fs) to 2.1 (sf).

## With mismatch at tt

The mean and sigma were computed from the vos of the 50 per-sample run.log files of each set. The 3-sigma band is the mean plus and minus three sigma, which agrees with spec/table.md of each folder.

| Gap (ns) | Asymmetry | Mean (uV) | Sigma (uV) | 3-sigma least (uV) | 3-sigma greatest (uV) | Least sample (uV) | Greatest sample (uV) | Greatest ripple (mV p-p) |
|---|---|---|---|---|---|---|---|---|
| 50 | +0.002 | 25.17 | 9.04 | -1.95 | 52.30 | 4.74 | 46.23 | 87.1 |
| 50 | -0.002 | 25.57 | 8.60 | -0.23 | 51.36 | 6.69 | 43.34 | 87.1 |
| 200 | +0.002 | 13.60 | 8.89 | -13.06 | 40.27 | -5.99 | 34.98 | 85.7 |
| 200 | -0.002 | 14.03 | 8.39 | -11.16 | 39.21 | -4.03 | 32.06 | 85.7 |

Sample by sample, the 50 ns gap adds 10.1 uV to 12.7 uV (mean 11.6 uV) to vos at either asymmetry. Turning the asymmetry from -0.002 to +0.002 moves a sample by -6.0 uV to +6.6 uV with a mean of -0.4 uV, so the shift takes either sign from one sample to the next.

## Worst end

The figures agree with `bench_clock`. The 50 ns gap with +0.002 gives the widest band at tt (-1.95 uV to 52.30 uV), and the 50 ns gap gives the larger offset at every corner without mismatch. The gap is the end that matters, since it shifts every sample by about 12 uV. The sign of the asymmetry is a weak choice by comparison. It changes nothing without mismatch, and with mismatch its band is wider by about 1 uV at both gaps. That difference comes from a correlation of 0.14 to 0.16 between the asymmetry's effect and the rest of each sample's offset, which is not significant over 50 samples (t of about 1), so another draw of seeds could rank -0.002 first. Either sign stays well inside the offset row at tt.
