# Run-time budget

CI must end within 60 minutes on a machine with 2 cores. The times below were measured on 2026-12-25 on this project's machine. The CI run was limited to two cores with `taskset -c 0,1`. Each bench time was taken with the bench alone on one other core (`taskset -c 2` or `3`), so it is the time of one run, not a share of the machine.

## CI

The run was `.ci/run` on a clean clone of commit f8c0b71 with an empty HOME, alone on 2 cores (`taskset -c 0,1`), from 20:50 to 21:25 UTC.

| Part | Budget on 2 cores | Measured |
|---|---|---|
| Tables, both kits (`make tables`, with the virtual environment) | 6 min | 201 s: SKY130 143.0 s, SG13G2 36.0 s |
| Own tests (`make test`, 480 tests on two pytest workers) | 5 min | 280 s, of which the tests take 279.2 s |
| Sizing of SG13G2 (`ken-sizer size --kit sg13g2`, no sizing meets) | 1 min | 8 s, of which the sizer takes 7.6 s for 960 candidates |
| Sizing, schematics, layout and benches, SKY130 | 3 min | `ken-sizer size` takes 23.5 s, of which the sizer takes 8.2 s for 576 candidates and the operating-point check the rest |
| `signoff run`, SKY130 | 20 min | 1550 s by its checks: 1095 s for spec and 455 s for faults, over its budget |
| Whole CI run | 60 min | 2065 s |

The sizer itself, without ngspice, takes 8.2 s for SKY130 and 7.6 s for SG13G2 against about 1550 s for one `signoff run` in the same CI run. Its loop now finds the crossover of the loop's transfer function at every corner and crossing of every candidate, which the run of commit 894e9ef did not (7.6 s and 6.2 s there). Each kit's tables run 41 ngspice starts, one at each corner for the gm/ID, noise and switch tables, one for the mismatch deck and one for the finger widths.

Sign-off of the block sized from the tables is over its 20-minute budget, and signoff/pending lists it. Each bench takes about twice as long as on the first-cut block, and two more corners run. The input pair has 64 fingers against 16, so the extracted netlist is larger. The own tests are inside their 5-minute budget in this run. In the run of commit 894e9ef, alone on 2 cores, they took 300.6 s, the whole run 2324 s, and `signoff run` 1284 s for spec and 470 s for faults. The run of commit 56b3042, which shared the machine with an offset study on six other cores, took 2538 s, with 1372 s for spec and 585 s for faults. The run of commit 7d66a34, alone on 2 cores, took 2142 s, with 1265 s for spec and 459 s for faults.

Before the block was resized, the run of commit 0c043ad took 1230 s in all, with 530 s for spec and 237 s for faults.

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
