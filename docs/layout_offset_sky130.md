# Layout share of the chopped offset, SKY130

The chopped offset of the extracted block was 28.9 uV higher than that of its schematic at tt with no mismatch (45.88 uV against 16.97 uV). Nearly all of it came from the clock lines coupling unequally into the two drains of the input pair. The layout generator now runs a supply track between the clock tracks and the signal tracks of each channel, and the extracted offset is back within 0.7 uV of the schematic at tt.

## Before the shield track

The runs below were made on the layout of commit e49ba90 with `signoff sim signoff/chopamp_sky130.toml offset --corner C --samples 0`, with and without `--schematic`, and then with ngspice on copies of the extracted netlist with single coupling capacitors removed or changed. The extracted netlist held 216 devices and 129 coupling capacitors and no wire resistance. The removal runs were made with scripts outside the repository, which are not kept. Their decks reproduced signoff's figures to 0.01 uV, and the integration error is about 1 uV (tighter tolerances gave a layout share of 27.2 uV instead of 28.9 uV).

| Corner | Schematic (uV) | Extracted (uV) | Layout share (uV) |
|---|---|---|---|
| tt | 16.97 | 45.88 | +28.91 |
| sf_cold | 40.57 | 60.01 | +19.44 |

In the channel above the pair's row the router had stacked the metal 3 tracks as vss, ph1, ph1b, ph2, ph2b and then da, so the drain da ran beside ph2b for about 150 um. That gave 16.2 fF from da to ph2b against 3.2 fF from db to ph2b, and 2.8 fF from g1 to ph2b against 1.25 fF from g2. With every coupling capacitor removed the extracted netlist read 16.92 uV, the schematic's figure, so the devices themselves add nothing at tt.

| Group of couplings | Offset taken away when removed (uV) |
|---|---|
| clock lines to da and db | +35.1 |
| of which da to ph2b alone | +39.4 |
| clock lines to g1 and g2 | -8.1 |
| every other group | -1.3 to +3.0 each |

Single removals add up to the group's figure within 0.6 uV, so the couplings superpose. A clock line coupled equally into both drains cancels: 10 fF from both da and db to ph2b on the schematic moved the offset by -2.4 uV, against +20.8 uV for da alone.

## Mechanism

The output switches are in effect NMOS only at VGS3, and each opens early on the falling clock, so nearly the whole clock swing lands on a drain while it floats or is joined to gm or o1. Over one period an excess coupling C from one drain to one clock line takes 2 C Vdd from o1, which the first stage must supply as a mean current. The clock lines ph1 and ph2b count +1 on da and -1 on db, ph2 and ph1b the opposite, and the weighted difference is ΔC_d. The offset has the form of the switching term, with the clock swing in place of the o1 step:

Vos = 2 fchop ΔC_d Vdd / gm1

With ΔC_d = 14.45 fF and gm1 = 53.7 uS this gives +43.6 uV at tt, against +35.1 uV simulated. The shortfall grows with the 50 ns gap between the phases, and with no gap the simulated coefficient is 0.92 of the formula's. The gate couplings work through the source resistances and the gap, and ΔC_g = 1.49 fF gave -10.3 uV by a similar form against -8.1 uV simulated.

## With the shield track

Each channel now holds the four clock lines on its lowest tracks and a supply track over their whole reach above them (pack_tracks in src/ken_sizer/layout/block.py, tests/test_layout.py). The layout of commit e361c8b passes DRC and LVS, and `signoff sim signoff/chopamp_sky130.toml offset --corner tt,sf_cold,ss_cold_rc_low,ff_cold --samples 0` gave:

| Corner | Schematic (uV) | Extracted before (uV) | Extracted with the shield (uV) |
|---|---|---|---|
| tt | 16.97 | 45.88 | 17.64 |
| sf_cold | 40.57 | 60.01 | 34.45 |
| ss_cold_rc_low | | 52.11 | 28.23 |
| ff_cold | | | 20.69 |

The ripple of the output with no mismatch fell from 2.9 mV to 0.6 mV peak to peak at tt. At sf_cold the extracted block reads 6.1 uV below its schematic. Before the shield, the extracted devices with every coupling removed read 6.8 uV below the schematic there, and the cause of that difference was not looked into.
