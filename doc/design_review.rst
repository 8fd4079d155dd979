Second review of the plan
=========================

The cases below came from a second reading of the plan and the specification. Each one that held for the plan is entered here with the run that was made and what the project did. The first review's findings and their tests are in the review table (docs/review.md).

Ripple at a real bridge gain
----------------------------

The plan left the closed-loop gain of the offset bench free. At a gain near 100, which a bridge giving about 1 mV needs, the loop settles slower than a half chop period, and the triangular ripple from the pair and mirror offset can reach the output's limits. A clipped ripple no longer averages out, so the mean output moves.

The design description now states the application's closed-loop gain (100), and the op bench uses it. A shortest run on the SKY130 first cut on 2026-12-25 (ngspice, tt, 5 mV planted in series with one gate of the pair, inside the input chopper, closed-loop gain 100, 400 us transient) gave an output between 0.353 V and 0.626 V around 0.486 V, with a mean of 0.4883 V, so nothing clipped there. At gain 10 the same run gave 0.437 V to 0.536 V. The SG13G2 block, where the case was stated at a 0.324 V common mode, is not built. The offset, op and yield benches now run at this gain and print the ripple's highest and lowest output. With 50 mismatch samples at every locked corner the output stayed between 0.435 V and 0.546 V (docs/offset_corners_sky130.md). The sizer now keeps the 3-sigma ripple, with the offset band at that gain, inside the output swing at every corner and crossing, and prints it; on SKY130 it predicts the ripple of 50 mismatch samples within 10 % at every corner (docs/offset_corners_sky130.md).

Chopping clock asymmetry and gap
--------------------------------

The port table asked only for non-overlapping phases, so the duty-cycle term of the residual offset had no stated size. The design description now gives the nominal gap between the phases (100 ns), its allowed range (50 ns to 200 ns) and the greatest difference of the two on-times (0.2 % of the chop period). The README's port table states them, and the op bench uses the nominal gap. The offset and yield benches run at the worst end of both ranges, the 50 ns gap with ph1 on 0.2 % of the period longer than ph2 (`bench_clock` in the design description), which docs/clock_sky130.md shows. The duty-cycle term of the residual offset model takes the greatest asymmetry.

Offset at every locked corner
-----------------------------

The mismatch rows are sampled at the typical corner in CI, and the other corners were left to studies with no stated consequence. The offset and yield rows were run with 50 samples at every locked corner (docs/offset_corners_sky130.md). Every corner is inside, with the widest band of +0.6 uV to +73.0 uV at ss_hot. The block sized from the tables was run the same way at every locked corner and at both crossing corners of its sign-off configuration, and every corner is inside (docs/offset_corners_sky130.md).
