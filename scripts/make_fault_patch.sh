#!/bin/sh
# Writes the planted faults' patches: tests/faults/multiplier_on_node_b.patch and
# tests/faults/multiplier_unit_area.patch from spice/dolma_ea.spice, tests/faults/layout_copy_drain.patch
# from scripts/layout_ea.py and tests/faults/logic_keep_on_low.patch from rtl/dolma_ctrl.sv.
set -e
cd "$(dirname "$0")/.."

# plant SOURCE SED_SCRIPT PATCH, with the patch's header lines on standard input
plant() {
  work=$(mktemp -d)
  mkdir -p "$work/a/$(dirname "$1")" "$work/b/$(dirname "$1")"
  cp "$1" "$work/a/$1"
  sed -e "$2" "$1" > "$work/b/$1"
  if cmp -s "$work/a/$1" "$work/b/$1"; then
    echo "make_fault_patch: nothing to change in $1" >&2
    rm -rf "$work"
    exit 1
  fi
  {
    cat
    printf 'Written by scripts/make_fault_patch.sh from %s.\n\n' "$1"
    (cd "$work" && diff -u "a/$1" "b/$1" | sed -e '1s/\t.*//' -e '2s/\t.*//') || true
  } > "$3"
  rm -rf "$work"
}

plant spice/dolma_ea.spice 's/^XKAC trim_a /XKAC trim_b /; s/^XKBC trim_b /XKBC trim_a /' \
  tests/faults/multiplier_on_node_b.patch <<'TEXT'
Deliberate test bug: the drains of the two cascodes are swapped, so the x10 copy of the Cc
current (XKA0..9 under XKAC) lands on folding node B and the quiet sink (XKB0/1 under XKBC)
on node A. The DC currents stay balanced, but the multiplier becomes a negative capacitance.
The phase_margin_no_load row must fail with this patch applied (29 to 33 deg against 45).
TEXT

plant scripts/layout_ea.py 's/^    d, g, s = unit.nets\[:3\]$/    d, g, s = unit.nets[:3]\n    if unit.device == "XKA0":\n        d = "trim_a"/' \
  tests/faults/layout_copy_drain.patch <<'TEXT'
Deliberate test bug: the drain strap of the first multiplier copy (XKA0) runs to the track of
folding node A (trim_a) instead of the drain net that the copies share under their cascode (ka).
The lvs check of signoff/dolma_ea.toml must fail with this patch applied.
TEXT

plant rtl/dolma_ctrl.sv 's/^    kept            = dec ? code : (code \& ~mask);$/    kept            = dec ? (code \& ~mask) : code;/' \
  tests/faults/logic_keep_on_low.patch <<'TEXT'
Deliberate test bug: the search keeps the trial bit when the latch answers dec = 0 and clears
it on dec = 1, the opposite sense, so every code moves away from the offset it should cancel.
The logic_bench row must fail with this patch applied.
TEXT

plant spice/dolma_ea.spice 's/^\(XMSA sd sa gnd gnd\|XKA[0-9] ka sa gnd gnd\) sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u/\1 sg13_hv_nmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u/' \
  tests/faults/multiplier_unit_area.patch <<'TEXT'
Deliberate test bug: the multiplier's unit, the sense diode XMSA and its ten copies XKA0..9, is
drawn at w = 6 um, l = 1 um in place of 12 um by 2 um: the same W/L at a quarter of the gate area.
The eleven devices stay one array, so the copy ratio holds and the offset before trim stays inside
the trim's range (8.8 mV at worst over 16 seeds at slow_cold, every trim row met), and the start-up
calibrates and regulates (1.0 mV at tt). But the flicker noise of the diode and of its copies,
which the multiplier copies into node A, grows fourfold in power: the output noise at 10 mA rises
from 26.7, 23.2 and 29.3 to 39.9, 35.3 and 42.9 uVrms at tt, slow_cold and fast_hot, and the
model bench follows it (39.9, 35.6 and 42.6 uVrms; benches on a patched copy of 25a386e).
The noise_datasheet row (at most 32 uVrms at 10 mA) must fail with this patch applied.
TEXT
