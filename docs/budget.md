# Run-time budget

CI must end within 60 minutes on a machine with 2 cores. The times below were measured on 2026-12-25 and 2026-12-26 on this project's machine. The CI run was limited to two cores with `taskset -c 0,1`. Each bench time was taken with the bench alone on one other core (`taskset -c 2` or `3`), so it is the time of one run, not a share of the machine.

## CI

The run was `.ci/run` on a clean clone of commit 326aae2 with an empty HOME on 2 cores (`taskset -c 0,1`), from 09:15 to 10:12 UTC on 2026-12-26, alone on the machine. Both circuits are sized on both kits in it, SG13G2's with the operating-point check of its chosen circuit, and both SG13G2 circuits are drawn and netlisted.

| Part | Budget on 2 cores | Measured |
|---|---|---|
| Tables, both kits (`make tables`, with the virtual environment) | 6 min | 328 s: SKY130 212.5 s, SG13G2 86.2 s |
| Own tests (`make test`, 859 tests on two pytest workers) | 5 min | 518 s, of which the tests take 517.5 s, over its budget |
| Sizing of SG13G2 (`ken-sizer size --kit sg13g2`, with the operating-point check) | 1 min | 29 s: Miller 1.7 s for 960 candidates (no sizing), composite-cascode 20 s for 893 candidates (sized) |
| Schematics of SG13G2 (`ken-sizer schematic --kit sg13g2`, netlisted by xschem) | 1 min | 1 s |
| Sizing, schematics, layout and benches, SKY130 | 3 min | `ken-sizer size`: Miller 2.9 s for 331 candidates, composite-cascode 16 s for 1511 candidates, then the operating-point check of the chosen circuit |
| `signoff run`, SKY130 | 20 min | 2491 s by its checks: 1795 s for spec, 682 s for faults and 14 s for DRC, LVS and extraction, over its budget |
| Whole CI run | 60 min | 3398 s |

The SKY130 block, its benches and its tables did not change against the run of commit d3e227e below, and yet every part took longer: the SKY130 tables 212.5 s against 130.6 s, spec 1795 s against 1038 s and faults 682 s against 425 s. The machine ran the same work 1.6 to 1.7 times slower on this day, so the whole run comes to within 3.4 minutes of its 60. The own tests are over their 5-minute budget. At that rate the 293 s of the run of commit 6a544fd would take about 480 s, and the tests added since (the unit-built case beside ngspice at five corners, the input switches' charge, the ripple's term beside the offset bench, and SG13G2 sized with its operating-point check in two tests) take the rest. The SG13G2 tables take 35 % more sweeps than before, for their VDS steps of 5 mV up to 50 mV. signoff/pending lists every part over its budget.

The run of commit d3e227e, on 2 cores from 03:58 to 04:31 UTC on 2026-12-26, while two `ken-sizer beside` runs shared the machine on six other cores for its first three minutes, took 1942 s: tables 192 s (SKY130 130.6 s, SG13G2 42.9 s), own tests 247 s (749 tests), the SG13G2 sizing 11 s (Miller 0.7 s for 960 candidates, composite-cascode 9.2 s for 7360, neither met), and `signoff run` of SKY130 1463 s (1038 s for spec and 425 s for faults).

The run of commit 42d5d94, alone on 2 cores from 01:20 to 02:00 UTC on 2026-12-26, took 2382 s, with 1315 s for spec, 494 s for faults and 280.5 s for the own tests. The sizer of both circuits took 11.7 s for SKY130 and 13.5 s for SG13G2 there. The composite-cascode search is the larger part. It tries the corner where the last candidate failed first, and it skips a candidate whose first or second stage alone already failed at a corner. The SG13G2 tables grew from 36.0 s at commit f8c0b71 to 54.2 s there, because their gm/ID tables hold four body biases up to 0.6 V and their noise tables one more bias point at the gm/ID peak. In the run of commit 0d16f5f, before the faster lookups, the own tests took 309.1 s. In the run of commit 59fea94, with each test worker sizing the session's design itself, they took 424.8 s.

The earlier runs, all alone on 2 cores, were as follows:

| Commit | Whole run | Spec | Faults | Own tests | Note |
|---|---|---|---|---|---|
| 42d5d94 | 2382 s | 1315 s | 494 s | 280.5 s | sizer 11.7 s (SKY130) and 13.5 s (SG13G2), both circuits |
| f8c0b71 | 2065 s | 1095 s | 455 s | 279.2 s | sizer 8.2 s (SKY130) and 7.6 s (SG13G2), Miller alone |
| 894e9ef | 2324 s | 1284 s | 470 s | 300.6 s | |
| 7d66a34 | 2142 s | 1265 s | 459 s | | |
| 0c043ad | 1230 s | 530 s | 237 s | | before the block was resized |

The run of commit 56b3042 shared the machine with an offset study on six other cores. It took 2538 s, with 1372 s for spec and 585 s for faults.

## Benches on the extracted netlist

On the block sized from the tables, the times of single runs in the CI run of 7d66a34 were: ac 4 s, noise 1 s, op 24 s, offset 17 s and 19 s, yield 17 s and 15 s, and rejection 64 s and 63 s. Two runs shared the two cores, and the times are read from the run folders' file times. The table below is from the first-cut block.

Each time is the wall time of `signoff sim signoff/chopamp_sky130.toml BENCH --corner tt --samples 0 -j 1` at commit e45113d, with signoff's own start-up and extraction included. Where a bench was timed twice, both times are given.

| Bench | Analysis | Time of one run | Runs in sign-off |
|---|---|---|---|
| ac | `.ac` from 0.1 Hz to 1 GHz, 20 points a decade | 2.3 s | 5 corners |
| noise | `.noise` at fchop | 2.2 s | 5 corners |
| op | transient of 14 chop periods (280 us), 20 ns steps | 9.4 s, 8.3 s | 5 corners |
| offset | the same transient | 7.3 s, 8.1 s | 50 samples at tt |
| yield | `.ac`, `.noise` and the same transient on one sample | 6.6 s, 7.1 s | 50 samples at tt |
| rejection | transient of 48 chop periods (960 us) | 22.1 s | 5 corners |

Sign-off thus runs 170 decks for SKY130, counting the 50 offset samples of the half-area fault, about 1,300 s of single-core time. On two cores that is about the 650 s of the spec and faults checks above. The offset, op and yield benches share one closed-loop transient, which settles for 8 chop periods and is averaged over the next 6. The rejection bench holds each of its four steps for 12 periods. The sample counts of the limits file are kept in full. The SG13G2 block will add its own benches, with a faster ngspice start-up.

## Tables

`ken-sizer tables` prints each run's time as it ends and the kit's total, and build/tables/KIT/index.json keeps them. The totals and the switch runs below are from the CI run of commit 894e9ef (two workers on two cores); the run of commit f8c0b71 above took 143.0 s and 36.0 s. The other single-run times are from an unpinned run at commit 55f6d1e, with two workers, before the switch tables were added.

| Kit | ngspice starts | One gm/ID run | One noise run | One switch run | Mismatch run | Kit on 2 cores |
|---|---|---|---|---|---|---|
| SKY130 | 41 | 8 s to 10 s | 4 s to 5.5 s | 3.4 s to 7.7 s | 7.6 s | 162 s |
| SG13G2 | 41 | 3.4 s to 4.1 s | 0.5 s to 0.7 s | 0.2 s to 0.3 s | 2.9 s | 40 s |

About 4 s of each SKY130 run is the loading of the combined library, and well under 1 s of each SG13G2 run. The gm/ID run of a corner writes 28 MB of raw data on SKY130, which the step reads and deletes, and the tables of a kit take 330 MB (SKY130) and 175 MB (SG13G2) under build/tables/.

## ngspice start-up

A one-transistor operating point with the SKY130 combined library (`ngspice -b`, tt) took 3.8 s, 4.0 s and 4.3 s in three runs. The first-cut step of `ken-sizer size` starts ngspice once for each of the five locked corners, on two workers, and takes 11 s.

## Extraction with wire resistance

The block is signed off with signoff's default extraction, which keeps wiring capacitance and no wire resistance. A run with `parasitics = "rc"` (2397 resistors) was made on the first layout, a single row of 514 x 22 um, to see the cost. Its spec check took 162 s against 8 s, the op bench at ss_hot took about 3.5 minutes, and ngspice found that bench's operating point only through its transient fallback after gmin and source stepping had failed. The figures moved little:

| Row at tt | Capacitance only | With wire resistance |
|---|---|---|
| gain | 88.51 dB | 88.45 dB |
| phase_margin | 79.77 deg | 79.66 deg |
| supply_current | 32.85 uA | 32.78 uA |

At these currents and a gain-bandwidth below 1.1 MHz the wire resistance does not matter, while its run time would not fit the offset and yield benches. The comparison has not been repeated on the present floor plan.
