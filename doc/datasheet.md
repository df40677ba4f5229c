# DOLMA datasheet

DOLMA is a capless low-noise LDO hard macro for IHP SG13G2. It supplies 1.2 V to the VCO and PLL
domain of a sub-GHz transceiver from the 1.6 to 3.3 V battery rail, for loads of 0 to 20 mA, with
its 200 pF output capacitor on chip, so the domain needs no pin or external part. Its main figure is
integrated output noise, about 27 µVrms from 10 Hz to 100 kHz at 10 mA. At enable the error
amplifier nulls its own offset: a SAR controller on the 1.2 V digital supply searches a 6-bit trim
code with the amplifier's inputs shorted to the reference, then closes the loop with the code held
static, so nothing that calibrates is left running to add noise. The controller also gives
power-good, a recalibration on request that holds the output while it runs, and a test mode that
forces and reads back the trim code.

```
 vref ──┬──[Ssh]──┐                                                  vbat
 fb ────┼──[Sfb]──┴► inm ┌──────────────────┐ ea_out ────────────────┬──┴──────────┐
        └──────────► inp │ dolma_ea         ├──────────┬─────────────┤ S2          │
 ibias ────────────────► │ folded cascode,  │          │             ▼             │
 iadp (load/1500) ─────► │ adaptive tail,   │◄─ Cm ────┤  ┌─► pass PMOS (3 mm) ────┴─► vout
                         │ Cc → ×10 → node A│◄─ Cc ────┘  │   dolma_pass   Sdis         ├─ 200 pF
 trim_a, trim_b, idac ─► │ quiet sink on B, │     gate ◄──┴── dolma_drv ◄── vout edges  ├─ load
                         │ cal leg → cmp    ├──► cmp, dside   rppd 1:5 divider → fb
          ▲              └──────────────────┘        │
   dolma_dac (6 b, gm-tracking step)       dolma_latch (cmp vs dside) ──► dec (vdig)
          ▲                                          ▲
   dolma_lvlsh ×10 ◄── run, pass_en, trim[5:0], rst_cmp, latch_clk ◄── dolma_ctrl (on vdig)
   vdig detector: holds run_h and pass_h low while vdig is absent
```

## Pins

The macro (dolma) and its controller (dolma_ctrl, synthesised from rtl/dolma_ctrl.sv into the chip's
digital domain) are placed side by side; the ten control lines and dec run between them.

| Pin | Block | Direction | Domain | Function |
|---|---|---|---|---|
| vbat | dolma | supply | 1.6 to 3.3 V | battery rail; every analog device sits on it |
| vdig | dolma | supply | 1.08 to 1.32 V | the digital supply; the level shifters' low side |
| gnd | dolma | supply | | |
| vref | dolma | input | 1.0 V | reference from the chip's bandgap, source resistance up to 1 kΩ |
| ibias | dolma | input | 2.5 µA | bias current into the macro, from vbat |
| vout | dolma | output | 1.2 V | regulated output, 0 to 20 mA |
| run, pass_en, trim5..trim0, rst_cmp, latch_clk | dolma | input | vdig | from dolma_ctrl |
| dec | dolma | output | vdig | latch decision to dolma_ctrl |
| clk | dolma_ctrl | input | vdig | 1 MHz |
| rst_n | dolma_ctrl | input | vdig | asynchronous reset, active low |
| en | dolma_ctrl | input | vdig | enable: calibrate, then regulate |
| recal | dolma_ctrl | input | vdig | a rising edge asks for a recalibration |
| trim_force, trim_in[5:0] | dolma_ctrl | input | vdig | test mode: the code in use is trim_in |
| done | dolma_ctrl | output | vdig | the loop runs at a calibrated or forced code |
| pgood | dolma_ctrl | output | vdig | power-good |
| trim_rb[5:0] | dolma_ctrl | output | vdig | the code in use |

Every control is safe at 0. With run and pass_en low the pass gate is clamped to vbat and vout is
discharged, and a detector on vbat holds both low while vdig is absent, so an unpowered digital
domain, a reset or a stopped clock leaves the pass off.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vbat | 1.6 | 2.5 | 3.3 | V |
| vdig | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | °C |
| vref | | 1.0 | | V |
| ibias | | 2.5 | | µA |
| Load current | 0 | | 20 | mA |
| Controller clock | | 1 | | MHz |

The corners of every characteristic below are tt (typical devices, vbat 2.5 V, vdig 1.2 V, 27 °C),
slow_cold (slow devices and passives, 1.6 V, 1.08 V, -40 °C) and fast_hot (fast devices and
passives, 3.3 V, 1.32 V, 85 °C).

## Electrical characteristics

Every figure in this section is from one `.ci/run` on a clean clone of commit 2436359
(2026-12-25), and from ngspice on the kit's models: the error amplifier, the pass device and the DAC
from their extracted layouts (the pass with its nets lumped at its ports, so without its straps'
0.38 Ω; see "Layout and area"), the gate driver, latch, level shifters and output capacitor from
their schematics, with estimated wire loads on the nets between blocks. Min and max are over the three corners and every case and mismatch seed
of a row. Typ is the value at tt in the row's nominal case (the first load or setting its
conditions name, or the one the conditions give for Typ). Rows over mismatch seeds have no Typ,
since no seed is the nominal one.
Rows whose values lie outside the limit are the ones listed under "Limits of the design". The
tables are written by `make datasheet` (scripts/datasheet_table.py) from that run's
spec/values.csv.

The controller, placed in the chip's digital domain, met timing at the 1 MHz clock with 198.8 ns of
setup slack and 0.13 ns of hold slack (routed alone, worst of the kit's slow and fast corners with a
5% derate; flow bench).

<!-- characteristics: written by scripts/datasheet_table.py -->
| Parameter | Conditions | Min | Typ (tt, nominal case) | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Output voltage error | 10 mA, after calibration, no mismatch | 0.8090 | 0.9360 | 1.039 | ≤ 12 | mV | transistors, amplifier, pass and DAC extracted |
| Output peak, ramp to regulation | 10 mA | 1.199 | 1.199 | 1.200 | ≤ 1.32 | V | transistors, amplifier, pass and DAC extracted |
| Output noise, 10 Hz to 100 kHz | 10 mA, 200 pF | 23.19 | 26.67 | 29.31 | ≤ 32 | µVrms | transistors, amplifier, pass and DAC extracted |
| Output noise at light load, 10 Hz to 100 kHz | 0.1 mA, 200 pF | 32.21 | 38.08 | 42.61 | ≤ 60 | µVrms | transistors, amplifier, pass and DAC extracted |
| Input offset after calibration | 10 mA, 16 seeds a corner | 0.01818 | — | 1.057 | ≤ 1.5 | mV | transistors, amplifier, pass and DAC extracted |
| Offset, code held at 0.1 mA | 16 seeds a corner | 0.01346 | — | 1.238 | ≤ 1.5 | mV | transistors, amplifier, pass and DAC extracted |
| Offset, code held at 20 mA | 16 seeds a corner | 0.03821 | — | 1.243 | ≤ 1.5 | mV | transistors, amplifier, pass and DAC extracted |
| Offset, code held at the other temperature end | 16 seeds a corner | 0.02690 | — | 0.9873 | ≤ 1.5 | mV | transistors, amplifier, pass and DAC extracted |
| Input offset before calibration | 16 seeds a corner | 0.01815 | — | 2.888 | reported | mV | transistors, amplifier, pass and DAC extracted |
| Phase margin | 0.1, 1, 5 and 20 mA; Typ at 5 mA | 59.68 | 86.04 | 86.71 | ≥ 45 | ° | transistors, amplifier, pass and DAC extracted |
| Phase margin at no load | divider and bleeder only | 46.55 | 47.04 | 47.45 | ≥ 45 | ° | transistors, amplifier, pass and DAC extracted |
| PSRR | 100 kHz, 20 mA | 37.33 | 40.02 | 40.02 | ≥ 25 | dB | transistors, amplifier, pass and DAC extracted |
| PSRR at light load | 100 kHz, 0.1 and 1 mA; Typ at 1 mA | 34.73 | 35.95 | 36.98 | ≥ 25 | dB | transistors, amplifier, pass and DAC extracted |
| Dropout | 20 mA | 136.9 | 149.8 | 171.7 | ≤ 250 | mV | transistors, amplifier, pass and DAC extracted |
| Quiescent current | no load, regulating, tt | 117.7 | 117.7 | 117.7 | ≤ 120 | µA | transistors, amplifier, pass and DAC extracted |
| Quiescent current, every corner | no load, regulating | 113.0 | 117.7 | 121.8 | reported | µA | transistors, amplifier, pass and DAC extracted |
| Undershoot | 0.1 to 20 mA in 1 us | 84.63 | 105.6 | 133.8 | ≤ 150 | mV | transistors, amplifier, pass and DAC extracted |
| Output peak after release | 20 to 0.1 mA in 1 us | 1.282 | 1.305 | 1.336 | ≤ 1.32 | V | transistors, amplifier, pass and DAC extracted |
| Output low, step from no load | 0 to 20 mA in 1 us | 1.029 | 1.063 | 1.089 | ≥ 1.08 | V | transistors, amplifier, pass and DAC extracted |
| Output peak, step from no load and back | 0 to 20 mA in 1 us | 1.291 | 1.314 | 1.347 | ≤ 1.32 | V | transistors, amplifier, pass and DAC extracted |
| Rebound against dip, small step from no load | 0 to 0.1 mA in 100 ns | 1.103e-05 | 5.393e-04 | 0.005213 | ≤ 0.25 |  | transistors, amplifier, pass and DAC extracted |
| Rebound against dip, small fast steps | 0 or 0.1 to 0.2 or 0.5 mA in 20 or 50 ns; Typ 0.1 to 0.5 mA in 20 ns | -8.576e-06 | 2.461e-04 | 0.1584 | ≤ 0.25 |  | transistors, amplifier, pass and DAC extracted |
| Output low, fast edge | 0.1 to 5 mA in 20 ns | 0.9116 | 0.9475 | 0.9685 | ≥ 1.08 | V | transistors, amplifier, pass and DAC extracted |
| Output peak, fast edge | 5 to 0.1 mA in 20 ns | 1.376 | 1.385 | 1.403 | ≤ 1.32 | V | transistors, amplifier, pass and DAC extracted |
| Output low, battery droop and charger ramp | 0.5 V in 10 us, 1.6 to 3.3 V in 1 ms; 20 mA and no load; Typ droop at 20 mA | 1.197 | 1.198 | 1.199 | ≥ 1.08 | V | transistors, amplifier, pass and DAC extracted |
| Output peak, battery droop and charger ramp | as above | 1.199 | 1.201 | 1.202 | ≤ 1.32 | V | transistors, amplifier, pass and DAC extracted |
| Calibration and settling to 1% after en | 1 MHz clock, 10 mA | 29.70 | 32.89 | 37.05 | ≤ 100 | µs | transistors, amplifier, pass and DAC extracted |
| Output error from pgood on | 10 mA | 0.8627 | 0.9647 | 1.045 | ≤ 12 | mV | transistors, amplifier, pass and DAC extracted |
| Output low during a recalibration | no load | 1.180 | 1.186 | 1.198 | ≥ 1.08 | V | transistors, amplifier, pass and DAC extracted |
| Output peak during a recalibration | no load | 1.207 | 1.216 | 1.235 | ≤ 1.32 | V | transistors, amplifier, pass and DAC extracted |
<!-- characteristics: end -->

### Quiescent current

Battery-rail current at no load, calibrated and regulating (iq bench), and with the regulator
disabled, averaged from 10 to 20 µs after a 20 µs battery ramp (iq_off bench), from the same run:

<!-- iq: written by scripts/datasheet_table.py -->
| Parameter | Conditions | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Quiescent current | no load, calibrated and regulating | 117.7 | 113.0 | 121.8 | µA |
| vbat current, disabled | en low (run, pass_en low), ibias on | 74.20 | 70.04 | 77.11 | µA |
| vbat current, disabled | vdig absent from power-up, ibias on | 74.15 | 70.02 | 76.89 | µA |
| vbat current, disabled | en low, ibias off with 20 MΩ from vbat into it, 10 to 20 µs after the ramp | 0.2362 | 0.002235 | 2.855 | µA |
| ibias pin current, disabled | en low, 2.5 µA source on | 2.586 | 2.536 | 2.630 | µA |
| vdig current, disabled | en low | 1.091 | 0.1578 | 58.64 | nA |
<!-- iq: end -->

The specification's 120 µA holds at typical. Where it goes at tt, from an iq bench with a probe
on each branch (commit ca6f025, with the minimum pass current scaled to its present 28 µA and the
gate driver's figure from an iq bench of the present driver on 89c28a6):

| Branch | µA |
|---|---|
| Minimum pass current (bleeder) | about 30 |
| Feedback divider | 10.1 |
| Amplifier's top current sources (tail 10.3, multiplier copies 10.2, node-B sink 10.2, folded legs 2 × 11.4, DAC 3.3) | 56.8 |
| Sink feed, sense bias and cascode line | 7.1 |
| Bias lines | 8.9 |
| DAC replica | 2.1 |
| Gate driver | 2.7 |

DOLMA has no power-down of its own. With en low the controller holds run and pass_en low, so the
pass is off and vout is discharged, but the amplifier and its bias lines stay biased from ibias and
draw about 70 to 77 µA from vbat, about 30 times the 2.5 µA. With ibias off the macro still draws
about 30 times whatever current enters the ibias pin, so the bias generator must leave the pin with
no current when it powers down; only then is what is left leakage. The "ibias off" row above is not
that leakage: its bench leaves the bias source's 20 MΩ from vbat into the pin (about 0.1 µA, which
the bias lines multiply like the 2.5 µA), and the project has no bench with the pin open.

### Supply rejection

PSRR at spot frequencies, 20, 1 and 0.1 mA (psrr bench, same run). The table's loads are
resistors of 1.2 V over the load current, 60 Ω at 20 mA. Rejection falls with frequency from about
70 dB at 1 kHz to near 0 dB at 10 MHz at 20 mA. In the megahertz range the 200 pF's impedance is of
the order of the resistor's (80 Ω at 10 MHz), so the resistor damps vout there, and the rows marked
"resistive load" hold for that load alone: with it, rejection at 20 mA stays above 0 dB up to
10 MHz ("none to 10": no 0 dB crossing up to the end of the sweep), and at 1 mA, slow_cold ripple
is amplified slightly near 4.5 MHz. A current-sink load (an electronic load, or a VCO core's tail
source) damps vout less, and rejection then falls below 0 dB in the upper megahertz range at every
load from 1 to 20 mA, so ripple there is amplified slightly; the psrr bench has no sink-load case,
and the table gives no figure for one. A supply with switching ripple in the megahertz range needs
filtering ahead of vbat.

<!-- psrr: written by scripts/datasheet_table.py -->
| Parameter | Conditions | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| PSRR | 1 kHz, 20 mA | 76.61 | 68.33 | 74.50 | dB |
| PSRR | 1 kHz, 1 mA | 73.32 | 71.96 | 63.80 | dB |
| PSRR | 1 kHz, 0.1 mA | 72.82 | 71.84 | 60.52 | dB |
| PSRR | 10 kHz, 20 mA | 60.00 | 57.00 | 59.59 | dB |
| PSRR | 10 kHz, 1 mA | 55.94 | 56.83 | 54.84 | dB |
| PSRR | 10 kHz, 0.1 mA | 55.47 | 56.49 | 53.86 | dB |
| PSRR | 100 kHz, 20 mA | 40.02 | 37.33 | 39.62 | dB |
| PSRR | 100 kHz, 1 mA | 35.95 | 36.98 | 35.31 | dB |
| PSRR | 100 kHz, 0.1 mA | 35.44 | 36.60 | 34.73 | dB |
| PSRR | 1 MHz, 20 mA | 16.84 | 15.49 | 16.85 | dB |
| PSRR | 1 MHz, 1 mA | 13.68 | 13.93 | 13.57 | dB |
| PSRR | 1 MHz, 0.1 mA | 11.76 | 12.17 | 11.57 | dB |
| PSRR | 10 MHz, 20 mA, resistive load | 0.1984 | 0.2578 | 0.3002 | dB |
| PSRR | 10 MHz, 1 mA, resistive load | 2.166 | 1.978 | 2.275 | dB |
| PSRR | 10 MHz, 0.1 mA, resistive load | 12.98 | 12.18 | 13.44 | dB |
| PSRR | least, 10 Hz to 10 MHz, 20 mA, resistive load | 0.1437 | 0.1981 | 0.2507 | dB |
| PSRR | least, 10 Hz to 10 MHz, 1 mA, resistive load | -0.01118 | -0.1892 | 0.09786 | dB |
| PSRR | least, 10 Hz to 10 MHz, 0.1 mA, resistive load | 3.793 | 3.153 | 4.146 | dB |
| Lowest frequency of 0 dB rejection | 20 mA, resistive load | none to 10 | none to 10 | none to 10 | MHz |
| Lowest frequency of 0 dB rejection | 1 mA, resistive load | 5.448 | 4.679 | none to 10 | MHz |
| Lowest frequency of 0 dB rejection | 0.1 mA, resistive load | none to 10 | none to 10 | none to 10 | MHz |
<!-- psrr: end -->

### Output noise

Output noise density and integrated noise (noise bench, .noise in regulation, same run). The
reference's own noise is not included; see below.

<!-- noise: written by scripts/datasheet_table.py -->
| Parameter | Conditions | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Output noise density | 1 kHz, 10 mA | 221.2 | 195.4 | 238.0 | nV/√Hz |
| Output noise density | 10 kHz, 10 mA | 85.46 | 74.31 | 93.85 | nV/√Hz |
| Output noise density | 100 kHz, 10 mA | 57.07 | 48.47 | 64.45 | nV/√Hz |
| Output noise density | 1 MHz, 10 mA | 45.22 | 38.71 | 50.59 | nV/√Hz |
| Output noise, 10 Hz to 100 kHz | 10 mA | 26.67 | 23.19 | 29.31 | µVrms |
| Output noise, 10 Hz to 100 kHz | 0.1 mA | 38.08 | 32.21 | 42.61 | µVrms |
<!-- noise: end -->

### Reference

The reference's error and noise reach vout times the gain from vref to vout, 1.2: a 1 mV error of
vref moves vout by 1.2 mV. The regulator's own noise leaves the reference this much of the
specification's 60 µVrms and of the 30 µVrms stretch figure, as white noise over 10 Hz to 100 kHz
(noise bench, same run). A bandgap with a flicker corner in the band should be filtered before
vref.

<!-- reference: written by scripts/datasheet_table.py -->
| Parameter | Conditions | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Gain from vref to vout | 10 Hz, 10 mA | 1.199 | 1.199 | 1.199 | V/V |
| Reference noise that keeps vout within 60 µVrms | white, 10 Hz to 100 kHz, 10 mA | 44.86 | 46.18 | 43.70 | µVrms |
| Reference noise that keeps vout within 30 µVrms | as above | 11.46 | 15.88 | 5.344 | µVrms |
<!-- reference: end -->

### Regulation and short circuit

Static load and line regulation from operating points at code 100000 with no mismatch
(regulation bench), and a short of vout to ground while regulating at 10 mA (short bench), same
run. Nothing in the macro limits the current into a short: the pass turns fully on, and the
battery current is set by the pass device and the rail. The domain must not be shorted while
DOLMA is enabled.

<!-- regulation: written by scripts/datasheet_table.py -->
| Parameter | Conditions | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Load regulation, vout fall | 0 to 20 mA, corner's vbat | -0.05343 | -0.1277 | 0.5095 | mV |
| Line regulation, vout rise | vbat 1.6 to 3.3 V, 10 mA | 0.2215 | 0.1451 | 0.2894 | mV |
| Line regulation, vout rise | vbat 1.6 to 3.3 V, no load | 0.4080 | 0.2307 | 0.6476 | mV |
| Battery current into a short of vout (no limit in the macro) | 20 to 30 µs after it closes | 333.5 | 88.64 | 638.2 | mA |
<!-- regulation: end -->

### Output accuracy over mismatch

<!-- accuracy: written by scripts/sweeps.py -->
The whole start-up (supply ramp, calibration by dolma_ctrl under d_cosim, regulation into 120 Ω) on 16 fixed mismatch seeds at each corner (`make calibration-seeds`, commit beaa16b (runs also on efe6bd3, 3107523, with the same circuits and benches); amplifier extracted, other blocks schematic). The error includes the trim's residue, the divider's ratio error and the amplifier's finite gain.

| Corner | vout after calibration, V | \|vout − 1.2 V\|, mV | Peak on the way up, V | Settling after en, µs | Error from pgood on, mV | Trim code |
|---|---|---|---|---|---|---|
| tt | 1.1956 to 1.2003 | 0.1290 to 4.400 | 1.1961 to 1.2006 | 31.68 to 35.20 | 0.1304 to 4.561 | 27 to 48 |
| slow_cold | 1.1954 to 1.2003 | 0.007000 to 4.599 | 1.1958 to 1.2006 | 33.90 to 43.80 | 0.06095 to 4.799 | 27 to 48 |
| fast_hot | 1.1976 to 1.2004 | 0.03900 to 2.444 | 1.1979 to 1.2009 | 29.30 to 30.55 | 0.07516 to 2.496 | 27 to 43 |
<!-- accuracy: end -->

### Capacitance added at vout

<!-- cload: written by scripts/sweeps.py -->
Loop bench with capacitance added at vout (`make cload-sweep`, commit e59f4ce; amplifier extracted, other blocks schematic): the largest added capacitance up to which every step of 50 pF, 100 pF, 200 pF, 500 pF, 1 nF, 2 nF, 5 nF, 10 nF keeps the phase margin at least 45°, and the margin there.

| Load | tt | slow_cold | fast_hot |
|---|---|---|---|
| no load | 0 pF, 47.17° | 0 pF, 46.59° | 0 pF, 47.67° |
| 0.1 mA | 200 pF, 50.62° | 200 pF, 50.79° | 200 pF, 49.94° |
| 1 mA | 2 nF, 46.37° | 2 nF, 46.44° | 2 nF, 45.54° |
| 5 mA | 5 nF, 45.32° | 5 nF, 45.38° | 2 nF, 57.91° |
| 20 mA | 5 nF, 53.47° | ≥ 10 nF, 45.34° | 5 nF, 52.57° |
<!-- cload: end -->

At no load, 10, 20 and 30 pF added (loop bench, commit e59f533): 46.4, 45.7 and 45.0° at tt, 45.9, 45.3
and 44.7° at slow_cold, 46.9, 46.1 and 45.3° at fast_hot. So at no load the domain may add at most
20 pF to the macro's own 200 pF, its wiring and decoupling included; with a load of 0.1 mA or more
it may add 200 pF.

### Tolerances of vref, ibias and the clock

<!-- tolerances: written by scripts/sweeps.py -->
Start-up and loop benches with vref, ibias and the clock off nominal (`make tolerances`, commit edb7f59; amplifier extracted, other blocks schematic). The output error is against 1.2 times vref; the margin is the least of no load, 0.1 and 20 mA.

| Off nominal | Corner | Output error, mV | Settling after en, µs | Error from pgood on, mV | Peak, V | Phase margin, ° |
|---|---|---|---|---|---|---|
| vref 0.95 V (vref ±5%) | tt | 0.8850 | 32.60 | 0.9131 | 1.139 | 47.21 |
| vref 1.05 V (vref ±5%) | tt | 0.9850 | 33.30 | 1.016 | 1.259 | 47.15 |
| vref 0.95 V (vref ±5%) | slow_cold | 1.004 | 36.60 | 1.010 | 1.139 | 46.68 |
| vref 1.05 V (vref ±5%) | slow_cold | 1.075 | 37.75 | 1.081 | 1.259 | 46.56 |
| vref 0.95 V (vref ±5%) | fast_hot | 0.7470 | 29.60 | 0.7986 | 1.140 | 47.69 |
| vref 1.05 V (vref ±5%) | fast_hot | 0.8700 | 30.03 | 0.9249 | 1.259 | 47.66 |
| ibias 1.875 µA (ibias ±25%) | tt | 0.8750 | 33.70 | 0.9134 | 1.199 | 49.41 |
| ibias 3.125 µA (ibias ±25%) | tt | 0.9820 | 32.44 | 1.006 | 1.199 | 45.54 |
| ibias 1.875 µA (ibias ±25%) | slow_cold | 0.9930 | 38.10 | 1.001 | 1.199 | 48.52 |
| ibias 3.125 µA (ibias ±25%) | slow_cold | 1.078 | 36.40 | 1.083 | 1.199 | 45.24 |
| ibias 1.875 µA (ibias ±25%) | fast_hot | 1.337 | 30.30 | 1.424 | 1.199 | 50.03 |
| ibias 3.125 µA (ibias ±25%) | fast_hot | 0.8800 | 29.40 | 0.9213 | 1.199 | 45.97 |
| clock 0.5 MHz (clock 0.5 and 2 MHz) | tt | 0.9380 | 57.45 | 0.9459 | 1.199 | (no bearing) |
| clock 2 MHz (clock 0.5 and 2 MHz) | tt | 1.614 | 20.78 | 1.647 | 1.199 | (no bearing) |
| clock 0.5 MHz (clock 0.5 and 2 MHz) | slow_cold | 1.040 | 61.60 | 1.043 | 1.199 | (no bearing) |
| clock 2 MHz (clock 0.5 and 2 MHz) | slow_cold | 1.038 | 24.95 | 4.690 | 1.199 | (no bearing) |
| clock 0.5 MHz (clock 0.5 and 2 MHz) | fast_hot | 0.8110 | 54.30 | 0.8181 | 1.200 | (no bearing) |
| clock 2 MHz (clock 0.5 and 2 MHz) | fast_hot | 1.486 | 17.60 | 1.568 | 1.199 | (no bearing) |
<!-- tolerances: end -->

The tolerances run above are those the macro is specified for: vref within ±5% (vout follows it
times 1.2), ibias within ±25%, and a controller clock from 0.5 to 2 MHz. At ibias 25% high the
no-load margin falls to 45.2° at slow_cold, so ibias should not run higher.

## Start-up and calibration

en must stay low until vbat is at least 1.6 V and vref and ibias have settled. The controller sees
none of them, so an en that comes first calibrates on a dead rail and the code it finds is wrong.
From the rise of en, in cycles of the 1 MHz clock:

| Step | Cycles | Outputs |
|---|---|---|
| en synchronised | 2 | all low, trim = 32 |
| amplifier settles, inputs shorted to vref | 4 | rst_cmp high |
| search, bit 5 to bit 0: trial code with cmp reset, integrate, clock the latch | 6 × 3 | rst_cmp, latch_clk |
| release: run and pass_en high, vout ramps at the amplifier's slew | 2 | run, pass_en |
| regulation | | done |
| power-good, vout has settled | 24 after done | pgood |

On the start-up bench at tt (en at 30 µs, 10 mA) run rose 24.5 µs and pgood 50.5 µs after en, and
vout was within 1% of 1.2 V from 32.9 µs on (37.1 µs at slow_cold; clean-clone run of 2436359). pgood falls at once when en falls
or rst_n is applied; run and pass_en fall within 3 cycles of en falling. The code is static in regulation, and the
latch, DAC switches and level shifters draw no current.

A recalibration request (a rising edge on recal while done is high and trim_force is low) runs the
same search with the pass gate held: run falls and the amplifier is shorted to vref, but pass_en
stays high, so S2 and the discharge switch stay off and the gate keeps its charge. Nothing
regulates while the search runs (22 µs), so the domain must be idle: at no load vout stayed within
1.180 and 1.235 V on the recal bench at the three corners (clean-clone run of 2436359), and a load step during the search is not
supported. pgood is low from the request until 24 cycles after the loop is released again.

With trim_force high the code in use is trim_in, and trim_rb reads it back. trim_in must be held
while trim_force is high. An enable under trim_force skips the search; trim_force raised during a
search ends it, and the loop runs at the forced code. When trim_force falls the calibrated code
returns, or mid-scale if the search was cut short; recalibrate then.

## Curves

The curves are drawn by `make plots` (scripts/plots.py) from typical-corner runs of commit cacc9a2,
whose circuits are those of ddae11c, with the extracted amplifier and the other blocks as
schematics; the PSRR curves at the three corners from `make plots` on the circuits of 1d520d4
(also unchanged); the model's curves from `make model-sweeps` on commit 92db538. They predate the
drawn pass and DAC, whose extractions moved the table's figures by a few percent at most (the
dropout by 1.1 mV at most, the undershoot by 5 to 9 mV, both down; PSRR at 100 kHz, 20 mA rose
1.5 to 1.7 dB). The layouts' are from `make layout`.

Output noise density at 0.1, 10 and 20 mA (noise bench, tt):

![Output noise](plots/noise_tt.png)

PSRR against frequency at 0.1, 1 and 20 mA at the three corners (psrr bench, resistive loads; its
spot values are in "Supply rejection" above):

![PSRR](plots/psrr_corners.png)

Loop gain at 0.1 and 20 mA, broken at fb and at the pass gate (loop bench, tt), and phase margin
against load from the model, whose margin at 0.1 mA agrees with the loop bench's within 0.5° at
the three corners (model bench in the run above):

![Loop gain](plots/loop_gain_tt.png)
![Phase margin against load](plots/model_pm.png)

The 0.1 to 20 mA load step and its release (load_step bench, tt):

![Load step](plots/load_step_tt.png)

Start-up with calibration into 120 Ω, and a recalibration at no load (startup and recal benches, tt):

![Start-up](plots/startup_tt.png)
![Recalibration](plots/recal_tt.png)

Offset before and after calibration over 10,000 seeds, from the model:

![Offset over seeds](plots/model_offset.png)

## Layout and area

Four blocks are drawn, each by its own script from its schematic, and signed off alone (DRC, LVS
and one row on its extraction, each in its own configuration). Areas are signoff's figures
(CELL.area_um2) from the run named under "Electrical characteristics".

| Block | Area (µm²) | Simulated in the regulator's benches as |
|---|---|---|
| dolma_ea, error amplifier | 146,333 | its extraction |
| dolma_pass, pass device, load sense, clamp, discharge, divider | 6,824 | its extraction, nets lumped at the ports |
| dolma_drv, gate driver | 27,709 | its schematic (the drawn driver's extraction is judged alone) |
| dolma_dac, trim DAC | 32,985 | its extraction |
| drawn so far | 213,851 | |
| 200 pF output array, MIM alone (20 units 81.65 µm square, not drawn) | 133,334 | schematic |

The macro so far is about 0.35 mm² before the latch, the level shifters, the top's gates and the
wiring between blocks, none of which is drawn yet.

The pass device's straps carry 20 mA within the kit's current-density rules at 105 °C and add
0.38 Ω to its on-resistance (4.80 Ω from vbat to vout at 20 mA with the gate at ground, extracted
with wire resistance, against 4.41 Ω on the schematic; pass_ron bench, tt). The regulator's benches
take the pass without them: with them the dropout read 155.7, 177.1 and 143.2 mV at tt, slow_cold
and fast_hot (signoff run on the tree over 403b3c1, the pass's straps as one resistance a side and
the driver extracted), against the table's figures without them. With the drawn driver extracted
in the same run the undershoot read 111.7, 90.6 and 138.7 mV (limit 150).

![dolma_ea layout](plots/dolma_ea_layout.png)

![dolma_pass layout](plots/dolma_pass_layout.png)

![dolma_drv layout](plots/dolma_drv_layout.png)

![dolma_dac layout](plots/dolma_dac_layout.png)

## Limits of the design

Five rows of the load-step group are not met (the project's failures notes give the analysis and
the attempts). Figures are from the clean-clone run of 2436359, with the amplifier, the pass
(lumped) and the DAC extracted:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Output peak after release, 20 to 0.1 mA in 1 µs | ≤ 1.32 V | 1.3050 | 1.2822 | 1.3364 |
| Output low, 0 to 20 mA in 1 µs | ≥ 1.08 V | 1.0635 | 1.0893 | 1.0286 |
| Output peak, 0 to 20 mA in 1 µs and back | ≤ 1.32 V | 1.3140 | 1.2913 | 1.3475 |
| Output low, 0.1 to 5 mA in 20 ns | ≥ 1.08 V | 0.9475 | 0.9685 | 0.9116 |
| Output peak, 5 to 0.1 mA in 20 ns | ≤ 1.32 V | 1.3853 | 1.3757 | 1.4035 |

None of them is the specification's own: the specification's undershoot, 0.1 to 20 mA in 1 µs, is
met at every corner (133.8 mV at fast_hot against 150). The five are the project's rows for the
edges a synthesizer's domain makes.

All of them are edges faster than the loop: a load edge draws its charge from the 200 pF before
the pass, with about 17.5 pF on its gate, can follow. The gate driver reacts to vout's rate of
change, and its small-signal share is held under 1 pF so that supply rejection and noise are not
spent, so it acts hard only on a fast dip. A release over 1 µs rises too slowly for it until its
last 100 ns, and a stronger rise detector turned the pass off after small fast releases. A domain
that switches a divider or prescaler on at once (20 ns) needs its own local decoupling, and a VCO
core's bias that comes up over 1 µs from 0.1 mA is within the limits everywhere, with a release
peak of up to 1.336 V at fast_hot.

Where the figures come from:

- The error amplifier, the pass device, the gate driver and the DAC are drawn (each with DRC, LVS
  and one row on its extraction in its own configuration). The regulator's benches simulate the
  amplifier's, the pass's (nets lumped at its ports, without its straps) and the DAC's
  extractions; the gate driver, latch, level shifters and the 200 pF array are schematics with
  estimated wire loads on the nets between blocks ("Layout and area").
- Noise is ngspice's .noise in regulation. Nothing is clocked then (the code is static and the
  latch, DAC switches and shifters are idle), so no periodic noise is missing from it.
- The model (dolma/model.py) is composed from block benches at each corner and gives the records
  that are too long for CI: the offset over 10,000 seeds, noise to 10 MHz, margin over load and
  PSRR over frequency. Its agreement with the whole regulator is in the project's model notes
  (doc/model.md).
- At fast_hot (vbat 3.3 V) some devices carry more than the kit model cards' 3.0 V between gate,
  drain and source: the level shifters, the latch, the DAC's switches, the amplifier's cascode gate
  switches and five devices of the gate driver, each across the whole rail (`make op-report`,
  doc/op_report.md). The cards' 1.6 V bound from drain or source to body is exceeded by every hv
  device with more than 1.6 V to its body at tt and fast_hot. ngspice does not check these bounds
  with the kit's libraries, and the rail's 3.3 V is the specification's; the figures above take
  the devices as the models give them.
- DOLMA has no power-down and no current limit: see "Quiescent current" and "Regulation and short
  circuit".
- Recalibration was measured at no load only: nothing regulates during its search, and vout drifted
  by 23 to 36 mV with no mismatch and stayed within 1.192 and 1.257 V on 4 mismatch seeds at
  fast_hot. A load change during the search is not supported.
- The latch decides every 2 mV input of its bench at every corner and crossing; with 0.5 mV at 0.3 V
  inputs it decides backwards at fast_hot, 3.3 V. In calibration its input is the residual integrated
  for a cycle (about 0.2 V for 0.4 mV), so this does not reach the trimmed offset.
- The routed controller's DRC count leaves out the kit deck's density rules (15 markers on a
  160 µm block), which judge a whole chip after its fill; they are printed beside the count.
