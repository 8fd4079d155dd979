#!/bin/sh
# Offset and yield at every locked corner and crossing corner, 50 samples each

cd "$(dirname "$0")/.."

echo "offset_corners: offset and yield, 50 samples at tt, ss_hot, ff_cold, sf, fs, sf_cold and ss_cold_rc_low"
signoff sim signoff/chopamp_sky130.toml offset yield \
    --corner tt,ss_hot,ff_cold,sf,fs,sf_cold,ss_cold_rc_low --samples 50 --out build/studies/offset_corners_sized -j "${JOBS:-4}"

echo "offset_corners: summary"
.venv/bin/python studies/offset_summary.py build/studies/offset_corners_sized build/sky130/corners.json
