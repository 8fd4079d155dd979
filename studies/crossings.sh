#!/bin/sh
# Crossings study of the SKY130 chopped amplifier

cd "$(dirname "$0")/.."

echo "crossings: locked corners at -40 C and 125 C"
signoff sim signoff/chopamp_sky130.toml ac noise op offset yield rejection \
    --samples 0 --at temp=-40,125 --out build/studies/crossings -j 4

echo "crossings: passives against the transistors"
signoff sim studies/crossings_sky130.toml ac noise op offset yield rejection \
    --corner ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot \
    --samples 0 --out build/studies/crossings_rc -j 4

echo "crossings: offset at -40 C with the nominal clock (gap 100 ns, equal on-times)"
signoff sim signoff/chopamp_sky130.toml offset --corner tt,ss_hot,sf \
    --samples 0 --at temp=-40 --at gap=1e-7 --at asym=0 --out build/studies/crossings_gap100 -j 3
