# Full transient calibration over mismatch seeds

`make calibration-seeds` runs the start-up bench (supply ramp, calibration by dolma_ctrl under
d_cosim, regulation into 120 Ω) on 16 fixed mismatch seeds at each corner. It is too long for CI, so
its last results are kept here. Run on 2026-12-24 on the schematic, with the sources of the commit
that adds this file.

| corner | vout error after calibration | trim codes found | settling after en |
|---|---|---|---|
| tt | 0.13 to 1.24 mV | 17 to 46 | 27.6 to 27.7 µs |
| slow_cold | 0.01 to 0.76 mV | 14 to 49 | 28.1 to 28.4 µs |
| fast_hot | 0.06 to 1.53 mV | 19 to 44 | 27.1 to 27.2 µs |

Every seed calibrated and regulated; the largest error is 1.53 mV at vout, against 12 mV. The vout
error includes the divider's ratio error and the amplifier's finite gain as well as the offset left
by the trim.
