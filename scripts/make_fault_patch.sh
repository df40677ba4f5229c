#!/bin/sh
# Writes tests/faults/multiplier_on_node_b.patch from the current spice/dolma_ea.spice.
set -e
cd "$(dirname "$0")/.."
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/dolma_ea.spice "$work/a/spice/"
sed -e 's/^XKAC trim_a /XKAC trim_b /' -e 's/^XKBC trim_b /XKBC trim_a /' \
  spice/dolma_ea.spice > "$work/b/spice/dolma_ea.spice"
if cmp -s "$work/a/spice/dolma_ea.spice" "$work/b/spice/dolma_ea.spice"; then
  echo "make_fault_patch: XKAC or XKBC not found in spice/dolma_ea.spice" >&2
  rm -rf "$work"
  exit 1
fi
{
  printf 'Deliberate test bug: the drains of the two cascodes are swapped, so the x10 copy of the Cc\n'
  printf 'current (XKA0..9 under XKAC) lands on folding node B and the quiet sink (XKB0/1 under XKBC)\n'
  printf 'on node A. The DC currents stay balanced, but the multiplier becomes a negative capacitance.\n'
  printf 'The phase_margin_no_load row must fail with this patch applied (29 to 33 deg against 45).\n'
  printf 'Written by scripts/make_fault_patch.sh from spice/dolma_ea.spice.\n\n'
  (cd "$work" && diff -u a/spice/dolma_ea.spice b/spice/dolma_ea.spice | sed -e '1s/\t.*//' -e '2s/\t.*//') || true
} > tests/faults/multiplier_on_node_b.patch
rm -rf "$work"
