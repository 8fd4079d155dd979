# SG13G2 at 1.08 V: why neither circuit is sized

On SG13G2 the sizer finds no sizing of either circuit that meets every inequality at the five locked corners and the eight crossings, so `ken-sizer size designs/chopamp.toml --kit sg13g2` writes no sizing and exits with status 3. The two-stage Miller op-amp fails as before, with a first-stage gain of 28 to 37 dB. This page shows why the composite-cascode variant fails too, and records three attempts with other levers. Every figure on this page comes from `studies/sg13g2_levers.py` at commit 59fea94, run on the tables that `make tables` builds at that commit, unless the text names another run.

## The composite M6 at 125 C

The benches hold the output at 0.3 vdd, 0.324 V. A composite M6 keeps its gain only while its upper device is saturated, that is while the output stays above the inner node plus the upper device's VDSsat. The sizer's inequality for the lower device asks for the inner node to be above the lower device's own VDSsat, so the output must be at least the sum of both VDSsat values. At 125 C both devices' VDSsat grow with the thermal voltage. For M6 of the nearest candidate of the first attempt below, the two add up to at least 0.377 V at the hot corners, and for the third attempt to 0.382 V. Both sums are above the output before any ripple is counted.

The scan below takes M6 as six mirror units carrying 18 uA, at the output's 0.324 V, over the five hot corners (ss_hot and the 125 C crossings). Each row gives the lower device's least VDS - VDSsat and the stack's greatest saturation limit. Every unit whose lower device stays saturated has its limit at 335 mV or more. "No point" marks a unit that has no operating point on the tables at some hot corner.

| Lower fingers | Lower L (um) | Upper fingers per lower finger | Upper L (um) | Least lower VDS - VDSsat (mV) | Greatest limit (mV) |
|---|---|---|---|---|---|
| 1 | 4 | 64 | 2 | +8.7 | 413.2 |
| 1 | 4 | 64 | 4 | +1.6 | 406.2 |
| 2 | 4 | 32 | 4 | -15.3 | 342.7 |
| 2 | 4 | 64 | 4 | +9.3 | 364.7 |
| 2 | 8 | 64 | 4 | +11.0 | 414.7 |
| 4 | 4 | 16 | 4 | -38.0 | 290.5 |
| 4 | 4 | 32 | 4 | -13.0 | 312.6 |
| 4 | 4 | 64 | 4 | +11.2 | 335.2 |
| 4 | 8 | 32 | 2 | +1.8 | 367.1 |
| 4 | 8 | 64 | 4 | +18.3 | 376.2 |
| 8 | 4 | 16 | 4 | -36.4 | 271.0 |
| 8 | 4 | 32 | 4 | -12.4 | 293.3 |
| 8 | 8 | 32 | 4 | -3.5 | 325.8 |
| 8 | 4 | 64 | 4 | no point | no point |

The study prints all 48 units of the grid. A unit with a lower limit has its lower device in triode at the hot corners. Because of finding DR-21, M6 must repeat the mirror's unit, so a composite mirror brings a composite M6 with it. Without a composite mirror the first stage has too little gain.

## Three attempts

Each attempt changes the composite search of the kit (or the reference current) and runs the sizer again. For each attempt the study also gives the best least margin that any candidate of that search reaches for each inequality on its own. A negative figure there means that no candidate of the search meets that inequality even if every other inequality is ignored.

| Attempt | Candidates | Binding inequality | Best least margin alone |
|---|---|---|---|
| Larger Miller capacitor (8 and 12 pieces) and mirror units of 2 and 4 fingers at 8 um, composite mirror and M6 only, to lower the ripple and the mirror's VDSsat | 480 | ripple inside the output swing | -80.8 mV at ff_hot. Every other shown inequality can be met alone (gain +6.7 dB, lower devices +10.1 and +1.4 mV) |
| Composite bias, tail and load only, with pairs of 128 and 256 fingers at 4 and 8 um, for the gain without a composite M6 | 480 | gain | -6.2 dB at ff_hot (69.8 dB, against the limit plus the sizer's 6 dB), while the ripple keeps +31.0 mV |
| Half the reference current (1.5 uA), composite mirror and M6 only, to lower gm1 and with it the ripple | 640 | ripple inside the output swing | -51.1 mV at sf_hot. The gain can be met alone (+8.1 dB) |

With the search of the kit module (7360 candidates, 12.7 s in the CI run of commit 42d5d94), the candidate that passed the most corners fails the offset band within 60 % of the limit at fs_hot. The most frequent reason is the lower device of M6 at fs_hot (2765 candidates, from the sizer's error in a run of the search at commit 8b97794). Its predictions are in build/sg13g2/predictions.md.

## What would move it

The ripple rule and the saturation of both devices hold at every corner, including 125 C, and neither is eased. A circuit that reaches the gain row at 1.08 V and 125 C with the output at 0.324 V needs a second stage whose output device has more headroom than a composite pair. One example is an NMOS driver of a single device with a longer channel together with a composite PMOS load. The bias-only attempt above is the closest case of that: it falls 6.2 dB short of the sizer's target and 0.2 dB short of the limit itself. That circuit is not part of this release.

## Since this study

Two of the sizer's rules that this page found binding were wrong, and both are gone. The lower device of a composite pair may now work in triode, with the stack solved on the tables at its own node (finding DR-22), and the chopping ripple is an offset term, the mean shift of o1 along the 3-sigma triangle over A1, in place of the rule that kept the triangle inside the stacks' saturation limits (DR-23). The SG13G2 composite search also holds the unit-built region of the plan. `ken-sizer size --kit sg13g2` at commit aacb0ef then sizes the composite-cascode variant, 893 candidates into its search: a pair of 60/2 um in 30 fingers, mirror units of 4/4 um in 2 under 20/1 um in 10, M6 of 9 mirror units, bias units of 4/2 um in 2 under 10/0.5 um in 5, a tail of 2 and a load of 9 units and five capacitor pieces. Its least margins are +1.05 dB of gain over the 6 dB reserve at sf_hot and +0.02 deg of phase margin over the 10 deg reserve at ff_cold, and the ripple's term is 1.37 uV at most (sf_hot). The Miller op-amp still has no sizing, as above. studies/sg13g2_levers.py prints the lower-device inequalities that the sizer no longer has, so you must check out commit 59fea94 to repeat this page.
