# DOLMA

DOLMA is a capless low-noise LDO hard macro on IHP SG13G2. It makes 1.2 V for the VCO and PLL domain
of a sub-GHz transceiver from a 1.6 to 3.3 V battery rail, for loads of 0 to 20 mA, with 200 pF of
on-chip output capacitance. The loop is compensated by an active capacitor multiplier (kx = 10) with
a direct Miller capacitor beside it, and the error amplifier nulls its own offset at enable through
a 6-bit trim DAC, a clocked regenerative latch and a SystemVerilog SAR state machine. The
specification names a StrongARM latch; dolma_latch is a complementary double-tail latch instead,
because a StrongARM with one input pair cannot decide over the 0.55 to 1.1 V that cmp and dside span
at a 1.6 V rail (doc/failures.md). Integrated output
noise is its main figure, and the calibration leaves nothing running that adds to it: after release
the code is static and the latch and level shifters draw no current.

```
 vref ──┬──[Ssh]──┐                                                  vbat
 fb ────┼──[Sfb]──┴► inm ┌──────────────────┐ ea_out ────────────────┬──┴──────────┐
        └──────────► inp │ dolma_ea         ├──────────┬─────────────┤ S2 (cal)    │
 ibias ────────────────► │ folded cascode,  │          │             ▼             │
 iadp (load/1500) ─────► │ adaptive tail,   │◄─ Cm ────┤  ┌─► pass PMOS (3 mm) ────┴─► vout
                         │ Cc → ×10 → node A│◄─ Cc ────┘  │   dolma_pass   Sdis (cal),  ├─ 200 pF
 trim_a, trim_b ───────► │ cal leg → cmp    ├──► cmp, dside   rppd 1:5 divider → fb  └─ load
          ▲              └──────────────────┘        │
   dolma_dac (6 b, +½ LSB in cal)          dolma_latch (cmp vs dside) ──► dec (vdig)
          ▲                                          ▲
   dolma_lvlsh ×9 ◄── run, trim[5:0], rst_cmp, latch_clk ◄── dolma_ctrl (rtl, on vdig)
   vdig detector: holds run_h low while vdig is absent
```

## Results

Schematic simulations: every figure is from `signoff run signoff/dolma.toml` of 2026-12-24 on the
sources of commit "Level shifter and complementary double-tail latch". The corners are tt (2.5 V,
27 C), slow_cold (ss, 1.6 V, -40 C) and fast_hot (ff, 3.3 V, 85 C). The offset rows are over 16 fixed
mismatch seeds at each corner. No layout exists yet, so no figure is from an extracted layout.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| output error after start-up and calibration, 10 mA | ≤ 12 mV | 0.44 | 0.13 | 0.68 | met |
| peak vout from ramp to regulation | ≤ 1.32 V | 1.2004 | 1.2001 | 1.2007 | met |
| calibration and settling within 1% after en (stretch) | ≤ 100 µs | 27.5 | 28.1 | 27.1 | met |
| output noise, 10 Hz to 100 kHz, 10 mA | ≤ 60 µVrms | 35.7 | 30.0 | 40.0 | met; the 30 µV stretch row is missed |
| input offset after calibration, worst of 16 seeds | ≤ 1.5 mV | 0.50 | 0.67 | 0.37 | met |
| input offset before trim, worst of 16 seeds | reported | 3.43 | 3.20 | 3.61 | |
| offset with the code held at 0.1 mA (project row) | ≤ 1.5 mV | 0.51 | 0.72 | 0.75 | met |
| offset with the code held at 20 mA (project row) | ≤ 1.5 mV | 0.49 | 0.63 | 0.38 | met |
| offset with the code held at the other end of -40 to 85 C (project row) | ≤ 1.5 mV | 0.57 | 0.70 | 0.54 | met |
| trim span, half the DAC's range, least of 16 seeds (project row at slow_cold) | ≥ 20 mV | | 20.6 | 21.3 | met |
| phase margin, worst of 0.1, 1, 5, 20 mA and of the fb and gate probes | ≥ 45° | 52.7 | 53.0 | 52.2 | met |
| PSRR at 100 kHz, 20 mA | ≥ 25 dB | 27.0 | 26.2 | 27.0 | met |
| dropout at 20 mA | ≤ 250 mV | 132 | 150 | 123 | met |
| undershoot, 0.1 to 20 mA in 1 µs | ≤ 150 mV | 168 | 146 | 192 | missed, pending |
| quiescent current, no load (typical only) | ≤ 120 µA | 80.0 | | | met |
| vdig 5 µs after vbat: output error (project row) | ≤ 12 mV | 0.44 | 0.13 | 0.68 | met |
| vdig absent: highest vout (project row) | ≤ 0.1 V | 0.004 | 0.002 | 0.008 | met |
| level shifter delay, corners and the two crossings (project rows) | ≤ 30 ns | 4.8 | 11.0 | 3.4 | met (5.1 ns at ss, -40 C, 3.3 V; 8.7 ns at ff, 85 C, 1.6 V) |
| latch wrong decisions on 2 mV (project rows) | 0 | 0 | 0 | 0 | met, also at both crossings |

![Loop gain at tt](doc/plots/loop_gain_tt.png)
![Output noise at tt](doc/plots/noise_tt.png)
![Start-up at tt](doc/plots/startup_tt.png)

The plots are drawn by `make plots` (scripts/plots.py) from the loop, noise and start-up benches at
tt. The noise is flicker noise up to about 30 kHz, most of it from the multiplier's sense diodes.
Over 16 mismatch seeds a corner, the full transient calibration leaves at most 1.53 mV at vout
(`make calibration-seeds`, doc/calibration_seeds.md).

The Python model, the logic's own bench and reset test, and its OpenROAD flow are not built yet;
their rows stand in `signoff/pending`, with the undershoot row, the error amplifier's layout and the
planted faults that wait for those parts.

## Set-up and commands

The project needs the machine image's ngspice 45 (with d_cosim), Verilator, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Python packages (numpy,
scipy, gdstk, pytest) are installed by `.ci/run`.

- `make sim` builds the control logic for d_cosim and runs the start-up bench at the typical corner:
  the supply ramps, the controller calibrates the amplifier, and the regulator settles at 1.2 V
  into 120 Ω. It prints the output error, the peak, the settling time and the trim code found.
- `make test` runs the Python tests, then `signoff run` on every configuration in `signoff/`, then
  prints `signoff/pending`. `.ci/run` calls it; on a clean clone with an empty HOME it took 9 min
  20 s on 8 cores (2026-12-24), and ended `SIGNOFF OPEN`.

`signoff` ends with one line, and only `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the run ends `SIGNOFF OPEN`.

## Using DOLMA

| port | direction | domain | function |
|---|---|---|---|
| vbat | supply | 1.6 to 3.3 V | battery rail; every analog device sits on it |
| vdig | supply | 1.2 V | the logic's supply; the level shifters' low side |
| gnd | supply | | |
| vref | input | 1.0 V | reference from the chip's bandgap |
| ibias | input | 2.5 µA | bias current into the macro |
| vout | output | 1.2 V | regulated output, 0 to 20 mA |
| run, trim5..trim0, rst_cmp, latch_clk | inputs | vdig | from dolma_ctrl |
| dec | output | vdig | latch decision to dolma_ctrl |

Every control is safe at 0: with run low the pass gate is clamped to vbat and vout is discharged.
en must stay low until vbat is at least 1.6 V and vref and ibias have settled, because the
controller sees neither and would otherwise calibrate on a dead rail.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; dolma_dac.spice is typed out by scripts/gen_dac.py |
| benches/ | ngspice decks, one a figure group, and their Python post scripts |
| rtl/ | dolma_ctrl and its d_cosim wrapper |
| dolma/ | the noise integrator, the loop-margin reader and the gm/ID lookup |
| scripts/ | gm/ID tables (`make gmid`), the DAC netlist, the fault patch, the plots |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, their cases, and the planted fault |
| doc/ | design failures, review tables |
