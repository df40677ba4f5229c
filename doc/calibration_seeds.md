# Full transient calibration over mismatch seeds

`make calibration-seeds` runs the start-up bench (supply ramp, calibration by dolma_ctrl under
d_cosim, regulation into 120 Ω) on 16 fixed mismatch seeds at each corner. It is too long for CI, so
its last results are kept here. Run on 2026-12-24 on commit e7cf160, with the error amplifier's
extracted layout and the other blocks as schematics (build/seeds/CORNER.txt, not committed).

| corner | vout error after calibration | trim codes found | settling after en |
|---|---|---|---|
| tt | 0.05 to 1.65 mV | 27 to 40 | 29.0 to 29.2 µs |
| slow_cold | 0.05 to 1.54 mV | 27 to 40 | 38.4 to 39.6 µs |
| fast_hot | 0.02 to 1.82 mV | 27 to 40 | 27.0 to 27.1 µs |

Every seed calibrated and regulated; the largest error is 1.82 mV at vout, against 12 mV, and the
highest vout on the way up is 1.2012 V. The vout error includes the divider's ratio error and the
amplifier's finite gain as well as the offset left by the trim.
