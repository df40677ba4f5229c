#!/bin/sh
# Writes tests/faults/layout_copy_drain.patch from the current scripts/layout_ea.py.
set -e
cd "$(dirname "$0")/.."
work=$(mktemp -d)
mkdir -p "$work/a/scripts" "$work/b/scripts"
cp scripts/layout_ea.py "$work/a/scripts/"
sed -e 's/^    d, g, s = unit.nets\[:3\]$/    d, g, s = unit.nets[:3]\n    if unit.device == "XKA0":\n        d = "trim_a"/' \
  scripts/layout_ea.py > "$work/b/scripts/layout_ea.py"
if cmp -s "$work/a/scripts/layout_ea.py" "$work/b/scripts/layout_ea.py"; then
  echo "make_layout_fault_patch: the terminal line was not found in scripts/layout_ea.py" >&2
  rm -rf "$work"
  exit 1
fi
{
  printf 'Deliberate test bug: the drain strap of the first multiplier copy (XKA0) runs to the track of\n'
  printf 'folding node A (trim_a) instead of the drain net that the copies share under their cascode (ka).\n'
  printf 'The lvs check of signoff/dolma_ea.toml must fail with this patch applied.\n'
  printf 'Written by scripts/make_layout_fault_patch.sh from scripts/layout_ea.py.\n\n'
  (cd "$work" && diff -u a/scripts/layout_ea.py b/scripts/layout_ea.py | sed -e '1s/\t.*//' -e '2s/\t.*//') || true
} > tests/faults/layout_copy_drain.patch
rm -rf "$work"
