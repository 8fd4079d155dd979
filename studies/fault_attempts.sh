#!/bin/sh
# Attempts to catch the half-area fault
set -e
cd "$(dirname "$0")/.."
root=$(pwd)
copy=build/studies/fault_copy

# run the block as built at the same settings, for comparison
echo "fault_attempts: as built, offset, 50 samples at tt, sf and ss_hot, asymmetry -0.002"
signoff sim signoff/chopamp_sky130.toml offset --corner tt,sf,ss_hot --samples 50 \
    --at asym=-0.002 --out build/studies/fault_attempts_built -j 4 || true

# build a patched copy of the committed tree with this tree's environment
echo "fault_attempts: patched copy in $copy"
rm -rf "$copy"
mkdir -p "$copy"
git archive HEAD | tar -x -C "$copy"
cd "$copy"
patch -p1 < tests/faults/half_input_area.patch
for step in "size designs/chopamp.toml" schematic layout; do
    PYTHONPATH=src "$root/.venv/bin/python" -m ken_sizer.cli $step --kit sky130
done
mkdir -p build/benches/sky130
for bench in ac noise op offset yield rejection; do
    cp build/xschem/sky130/tb_$bench.spice build/benches/sky130/$bench.spice
done

# run the offset row at the other asymmetry and at two more corners
echo "fault_attempts: offset, 50 samples at tt, sf and ss_hot, asymmetry -0.002"
signoff sim signoff/chopamp_sky130.toml offset --corner tt,sf,ss_hot --samples 50 \
    --at asym=-0.002 --out "$root/build/studies/fault_attempts" -j 4 || true
