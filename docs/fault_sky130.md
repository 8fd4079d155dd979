# Half-area fault of the SKY130 chopped amplifier

The planted fault tests/faults/half_input_area.patch halves the width of the input pair M1 and M2 at the same length and finger count in the sizing step. Sign-off plants it in a copy of the project, rebuilds sizing, schematics, layout and benches, and runs the offset row with 50 samples at tt. The fault is caught only if the offset row then fails.

Chopping removes the pair's own offset, so halving its area should hardly move the chopped offset. The residual offset model of the sizing step agrees. Its terms that scale with the pair's offset (duty cycle and the pair-dependent terms) are small beside the second stage's offset over A1, and a narrower pair raises A1 a little, which lowers that term.

## Predicted and measured bands

The predicted bands come from `ken-sizer size` (build/sky130/predictions.md). The measured bands are 3-sigma bands of vos over 50 samples on the extracted netlist. The first row was measured by `signoff run signoff/chopamp_sky130.toml` on 2026-12-25 at commit c050c06 (as built: the offset row; halved: the fault run). The other rows come from studies/fault_attempts.sh on 2026-12-25 at commit 02b3868, which runs the block as built and a patched copy at the other sign of the clock asymmetry.

| Corner | Clock asymmetry | As built (uV) | Pair halved (uV) |
|---|---|---|---|
| tt, predicted | +0.2 % | +2.6 to +49.5 | +1.6 to +45.5 |
| tt | +0.2 % | -2.0 to +52.3 | -11.2 to +44.5 |
| tt | -0.2 % | -0.2 to +51.4 | -12.6 to +46.1 |
| sf | -0.2 % | +1.2 to +49.0 | -9.3 to +46.8 |
| ss_hot | -0.2 % | +2.6 to +71.8 | -12.5 to +69.3 |

With the pair halved the mean offset falls by about 8 uV at tt and the band hardly widens, but every band stays inside -100 uV to 100 uV. The fault is therefore not caught, and signoff/pending lists it with these figures. The design is not moved toward the limit so that the fault gets caught.
