#!/bin/sh
# Writes tests/faults/multiplier_on_node_b.patch from the current spice/dolma_ea.spice.
set -e
cd "$(dirname "$0")/.."
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/dolma_ea.spice "$work/a/spice/"
sed -e 's/^XCC vout sa cap_cmim/XCC vout sb cap_cmim/' -e 's/^XCSB sb gnd cap_cmim/XCSB sa gnd cap_cmim/' \
  spice/dolma_ea.spice > "$work/b/spice/dolma_ea.spice"
{
  printf 'Deliberate test bug: the compensation capacitor Cc is wired to the twin sense diode of node B,\n'
  printf 'so the x10 copy of its current lands on folding node B and makes a negative capacitance.\n'
  printf 'The phase_margin row must fail with this patch applied.\n'
  printf 'Written by scripts/make_fault_patch.sh from spice/dolma_ea.spice.\n\n'
  (cd "$work" && diff -u a/spice/dolma_ea.spice b/spice/dolma_ea.spice | sed -e '1s/\t.*//' -e '2s/\t.*//') || true
} > tests/faults/multiplier_on_node_b.patch
rm -rf "$work"
