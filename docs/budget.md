# Run-time budget

CI must end within 60 minutes on a machine with 2 cores. The times below were measured on 2026-12-25 on this project's machine. The CI run was limited to two cores with `taskset -c 0,1`. The bench times were taken on six other cores (`taskset -c 2-7`), so they are the time of one run, not a share of the machine.

## CI

| Part | Budget on 2 cores | Measured | Run |
|---|---|---|---|
| Tables, both kits | 6 min | not built | |
| Own tests (`make test`, 53 tests, including the virtual environment) | 5 min | 75 s | `.ci/run` on a clean clone of commit 0cbacbc, 2 cores, empty HOME |
| Sizing, schematics, layout, benches and `signoff run`, SKY130 | 3 min and 20 min | 34 s | the same run |
| Whole CI run | 60 min | 109 s | the same run |

## Benches on the extracted netlist

Each time is the wall time of `signoff sim signoff/chopamp_sky130.toml BENCH --corner tt` on the netlist extracted from the layout of commit 0cbacbc, with signoff's own start-up included.

| Bench | Analysis | Time of one run |
|---|---|---|
| ac | `.op` and `.ac` from 0.1 Hz to 1 GHz, 20 points a decade | 1.8 s |
| op | transient of 10 chop periods (200 us) with 20 ns steps | 6.8 s |

`signoff sim signoff/chopamp_sky130.toml ac op --samples 2`, which runs both benches at the five corners and two mismatch samples at tt, took 12.8 s. The noise, offset, yield and rejection benches are not built. The offset transient must stay near the op bench's time, because sign-off will run it about 150 times for each kit.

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
