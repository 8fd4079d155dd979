#!/bin/sh
# Offset and yield at every locked corner, 50 samples each

cd "$(dirname "$0")/.."

echo "offset_corners: offset and yield, 50 samples at tt, ss_hot, ff_cold, sf and fs"
signoff sim signoff/chopamp_sky130.toml offset yield \
    --corner tt,ss_hot,ff_cold,sf,fs --samples 50 --out build/studies/offset_corners -j 4
