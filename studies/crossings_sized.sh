#!/bin/sh
# Crossings of the block sized from the tables: ac, noise and offset with no mismatch

cd "$(dirname "$0")/.."

echo "crossings_sized: locked corners at -40 C and 125 C"
signoff sim signoff/chopamp_sky130.toml ac noise offset --corner tt,ss_hot,ff_cold,sf,fs \
    --samples 0 --at temp=-40,125 --out build/studies/crossings_sized -j "${JOBS:-3}"

echo "crossings_sized: passives against the transistors"
signoff sim studies/crossings_sky130.toml ac noise offset \
    --corner ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot \
    --samples 0 --out build/studies/crossings_sized_rc -j "${JOBS:-3}"
