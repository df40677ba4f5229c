# Review findings and where they are shown

The plan was reviewed before any circuit existed (findings R1 to R15, "DOLMA design review of the
plan"). This table names, for each finding, the bench, row or test that shows it handled here and its
last result. Results are from the schematic; the run is named in the last column.

| id | how DOLMA handles it | shown by | last result |
|---|---|---|---|
| R1 | Multiplier current is its own Iq line (2 µA of sense bias, 2 × 10 µA of copies). The load step is budgeted by charge. | rows iq, undershoot, offset_untrimmed | Iq 80 µA at tt. Undershoot 146 to 192 mV over the corners, against 150: missed, pending with three attempts in doc/failures.md. Offset before trim up to 3.6 mV over 48 samples. The trim bench prints the span; at slow_cold it is at least 20.6 mV over 16 seeds. |
| R2 | No switch in the gate path; GBW at 0.1 mA is 0.87 MHz, set by the adaptive tail. | row phase_margin at 0.1 mA | 52° to 53° at the gate probe, 66° at fb, every corner. |
| R3 | cmp is reset to dside while each trial bit is set, then integrates for a cycle before the latch fires. | trim bench, row offset_trimmed; startup bench | Largest offset after trim 0.67 mV over 16 seeds at each of 3 corners; the full transient calibration on 16 seeds a corner is in calibration_seeds.md. |
| R4 | ea_out is wired to the pass gate. In calibration the regulating cascodes are cut at their gates and the cal leg drives cmp. | loop and load_step benches at slow_cold | see R2; load step at slow_cold 146 mV. |
| R5 | Noise budget with the multiplier as the largest term; Cc = 0.5 pF, sense current 1 µA, sense bias in strong inversion. | row noise; noise bench writes every device's share to noise_shares.txt | 30.0 to 40.0 µVrms over the corners (limit 60; the 30 µV stretch row is missed). |
| R6 | Controls safe at 0; a vbat-side detector holds run_h low while vdig is absent; shifters default to 0. | rows startup_vdig_late, startup_vdig_late_peak, startup_vdig_absent | vdig 5 µs late: regulation within 0.68 mV. vdig absent: vout stays under 8.2 mV. |
| R7 | Ssh and Sfb are body-tied hv PMOS, 40 µm wide. | noise bench shares; loop at slow_cold | Their R_on has no bench of its own yet. |
| R8 | Input-gated limiter PMOS in series with each cross-coupled pull-up in dolma_lvlsh. | rows lvlsh_cold_high_rail, lvlsh_cold_high_rail_rise, latch_cold_high_rail | flips in 5.1 ns at ss, -40 C, vbat 3.3 V, vdig 1.08 V; no wrong latch decision there. The start-up bench has not been run at that crossing yet. |
| R9 | As R3. | as R3 | as R3 |
| R10 | Sdis discharges vout in calibration. | — | The recalibration case waits for recalibration in the logic; listed in signoff/pending. |
| R11 | The start-up bench loads vout with 120 Ω. | rows regulation_tt, regulation | 0.13 to 0.68 mV over the corners. |
| R12 | Undershoot budgeted by charge. | row undershoot | as R1. |
| R13 | Loop gain by double injection at fb and at the pass gate; every 0 dB crossing and the gain margin are printed. | loop bench, tests/test_loop.py | one crossing in every run; gate-probe margin 53° or more. |
| R14 | As R5; the model's noise term waits for the model. | row noise; row model_noise (pending) | as R5 |
| R15 | The trim bench searches by short transients per bit on dolma_core; CI time is measured. | trim bench; README | A whole `signoff run` takes 9 minutes on 8 cores. The full transient calibration over seeds is `make calibration-seeds`, recorded in calibration_seeds.md. |
