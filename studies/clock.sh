#!/bin/sh
# Bench clock ends of the SKY130 chopped amplifier

cd "$(dirname "$0")/.."

echo "clock: every locked corner, no mismatch, both gaps and both asymmetries"
signoff sim signoff/chopamp_sky130.toml offset --samples 0 \
    --at gap=5e-8,2e-7 --at asym=0.002,-0.002 --out build/studies/clock -j 4

echo "clock: tt, 50 samples, gap 50 ns"
signoff sim signoff/chopamp_sky130.toml offset --corner tt --samples 50 \
    --at gap=5e-8 --at asym=0.002,-0.002 --out build/studies/clock_mc -j 4

echo "clock: tt, 50 samples, gap 200 ns"
signoff sim signoff/chopamp_sky130.toml offset --corner tt --samples 50 \
    --at gap=2e-7 --at asym=0.002,-0.002 --out build/studies/clock_mc200 -j 4
