# DOLMA

DOLMA is a capless low-noise LDO hard macro on IHP SG13G2. It makes 1.2 V for the VCO and PLL domain
of a sub-GHz transceiver from a 1.6 to 3.3 V battery rail, for loads of 0 to 20 mA, with 200 pF of
on-chip output capacitance. The loop is compensated by an active capacitor multiplier (kx = 10) with
a direct Miller capacitor beside it, a capacitor from vbat into the amplifier's node-B sink carries
the pass gate along with supply ripple so that rejection does not rest on the light-load loop gain
alone, a ground-referenced gate driver keyed to vout's edges (common-gate detectors into resistive
nodes, output devices idling at a few nA) helps the pass follow load steps, and the error amplifier
nulls its own offset at enable through a 6-bit trim DAC whose step follows the input pair's gm, a
StrongARM latch and a SystemVerilog SAR state machine. The latch has complementary input pairs
feeding one clocked core, because one pair alone cannot decide over the 0.55 to 1.1 V that cmp and
dside span at a 1.6 V rail: the NMOS pair pulls the core's source nodes down, the PMOS pair pushes
into them against two matched clocked sinks, and the PMOS drains are cut once the decision is made.
Integrated output noise is its main figure, and the calibration leaves nothing running that adds to
it: after release the code is static and the latch and level shifters draw no current.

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
   dolma_dac (6 b, gm-tracking step)       dolma_latch (StrongARM, cmp vs dside) ──► dec (vdig)
          ▲                                          ▲
   dolma_lvlsh ×10 ◄── run, pass_en, trim[5:0], rst_cmp, latch_clk ◄── dolma_ctrl (on vdig)
   vdig detector: holds run_h and pass_h low while vdig is absent
```

doc/datasheet.md is the user's document: pins, operating conditions, every characteristic over
the corners with its source and run, the start-up, calibration and recalibration sequence, the
curves and the design's limits.

## Results

Every figure in this table is from one `.ci/run` (`make test`) on a clean clone of commit 2436359,
2026-12-25, with an empty HOME, which took 19 min 47 s on 8 cores and ended `SIGNOFF OPEN` for
signoff/dolma.toml (the five load-step rows below stand in signoff/pending) and `SIGNOFF PASS` for
each drawn block's own configuration, signoff/dolma_ea.toml, dolma_pass.toml, dolma_drv.toml and
dolma_dac.toml. A `.ci/run` on a clean clone of 98af588, 2026-12-26, with an empty HOME (25 min 19 s,
the same SIGNOFF lines) gave the same figures: `make datasheet` from its values left every table
unchanged. signoff/pending also lists items that no check of that run judges: the routed
controller's chip-level density rules, antenna rules on the drawn blocks (`make antenna` stands
in: 0 violations on each), the kit model cards' voltage bounds, which ngspice does not check with
the kit's libraries (`make op-report` reads them: at 3.3 V the level shifters, the latch, the DAC's
switches and a few other devices carry more than the cards' 3.0 V), the drawn driver's extraction
and the pass's straps, which the regulator's benches leave out (the figures measured with them are
there), and the driver's rest current over mismatch. `make datasheet` writes the table from that
run's values. The corners are tt (2.5 V, 27 C), slow_cold (ss, 1.6 V, -40 C) and fast_hot (ff,
3.3 V, 85 C); offset rows are over 16 fixed mismatch seeds at each corner. Every bench simulates
the error amplifier, the pass device (its nets lumped at its ports) and the DAC from their
extracted layouts; the gate driver, latch, level shifters and the output capacitor are schematics,
with estimated wire loads on the nets between blocks. The datasheet's characteristics table gives
every row with its min, typical and max.

<!-- results: written by scripts/datasheet_table.py -->
| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| output error after start-up and calibration, 10 mA | ≤ 12 mV | 0.9360 | 1.039 | 0.8090 | met |
| output peak, ramp to regulation | ≤ 1.32 V | 1.199 | 1.199 | 1.200 | met |
| calibration and settling within 1% after en (stretch) | ≤ 100 µs | 32.89 | 37.05 | 29.70 | met |
| output noise, 10 Hz to 100 kHz, 10 mA | ≤ 60 µVrms | 26.67 | 23.19 | 29.31 | met |
| output noise, 10 Hz to 100 kHz, 10 mA (stretch) | ≤ 30 µVrms | 26.67 | 23.19 | 29.31 | met |
| output noise, 10 Hz to 100 kHz, 10 mA, the datasheet's maximum (project row) | ≤ 32 µVrms | 26.67 | 23.19 | 29.31 | met |
| output noise, 10 Hz to 100 kHz, 0.1 mA (project row) | ≤ 60 µVrms | 38.08 | 32.21 | 42.61 | met |
| model against transistors, integrated noise | ≤ 2 dB | 0.01543 | 0.03651 | 0.02411 | met |
| input offset after calibration, worst of 16 seeds | ≤ 1.5 mV | 0.9267 | 1.057 | 0.7108 | met |
| input offset before trim, worst of 16 seeds | reported | 2.675 | 2.403 | 2.888 | reported |
| offset with the code held at 0.1 mA, at 20 mA, at the other temperature end (project rows) | ≤ 1.5 mV | 1.052 | 1.243 | 0.8978 | met |
| half the trim range, input-referred, 0.1 mA (project row) | ≥ 20 mV |  | 23.45 |  | met |
| phase margin, worst of 0.1, 1, 5, 20 mA | ≥ 45 ° | 59.90 | 59.68 | 59.77 | met |
| phase margin at no load (project row) | ≥ 45 ° | 47.04 | 46.55 | 47.45 | met |
| PSRR at 100 kHz, 20 mA | ≥ 25 dB | 40.02 | 37.33 | 39.62 | met |
| PSRR at 100 kHz, 0.1 and 1 mA, worst (project row) | ≥ 25 dB | 35.44 | 36.60 | 34.73 | met |
| dropout at 20 mA | ≤ 250 mV | 149.8 | 171.7 | 136.9 | met |
| quiescent current, no load (limit at tt only) | ≤ 120 µA | 117.7 |  |  | met |
| quiescent current, no load, every corner (reported) | reported | 117.7 | 113.0 | 121.8 | reported |
| undershoot, 0.1 to 20 mA in 1 µs | ≤ 150 mV | 105.6 | 84.63 | 133.8 | met |
| release peak, 20 to 0.1 mA in 1 µs, and at ss, -40 C, 3.3 V (project rows) | ≤ 1.32 V | 1.305 | 1.282 | 1.336 | missed, pending |
| step from no load, 0 to 20 mA in 1 µs: low (project row) | ≥ 1.08 V | 1.063 | 1.089 | 1.029 | missed, pending |
| step from no load and back: peak (project row) | ≤ 1.32 V | 1.314 | 1.291 | 1.347 | missed, pending |
| fast edge, 0.1 to 5 mA in 20 ns: low (project row) | ≥ 1.08 V | 0.9475 | 0.9685 | 0.9116 | missed, pending |
| fast edge, 5 to 0.1 mA in 20 ns: peak (project row) | ≤ 1.32 V | 1.385 | 1.376 | 1.403 | missed, pending |
| rebound against the dip, small steps (project rows) | ≤ 0.25 | 5.393e-04 | 0.1584 | 0.005213 | met |
| battery droop and charger ramp: low (project row) | ≥ 1.08 V | 1.197 | 1.197 | 1.197 | met |
| battery droop and charger ramp: peak (project row) | ≤ 1.32 V | 1.201 | 1.201 | 1.202 | met |
| start-up with vdig late: error (project row) | ≤ 12 mV | 0.9380 | 1.040 | 0.8110 | met |
| start-up with vdig late: peak (project row) | ≤ 1.32 V | 1.199 | 1.199 | 1.200 | met |
| start-up with vdig absent: vout (project row) | ≤ 0.1 V | 0.005612 | 0.002343 | 0.009729 | met |
| output error from pgood on (project row) | ≤ 12 mV | 0.9647 | 1.045 | 0.8627 | met |
| recalibration at no load: lowest vout (project row) | ≥ 1.08 V | 1.186 | 1.198 | 1.180 | met |
| recalibration at no load: highest vout (project row) | ≤ 1.32 V | 1.216 | 1.207 | 1.235 | met |
| recalibration at no load: error (project row) | ≤ 12 mV | 0.9580 | 1.146 | 0.3020 | met |
| recalibration: pgood faults (project row) | ≤ 0 | 0 | 0 | 0 | met |
| recalibration: code shift from the start-up's, LSB (project row) | ≤ 1 | 0 | 0 | 0 | met |
| latch wrong decisions, corners and both crossings (project rows) | ≤ 0 | 0 | 0 | 0 | met |
| latch decision delay (project row) | ≤ 100 ns | 11.48 | 23.18 | 8.870 | met |
| latch kickback per evaluation (stretch) | ≤ 50 fC | 16.97 | 12.44 | 21.84 | met |
| static current of a level shifter and of the latch (project rows) | ≤ 2 nA | 0.3519 | 0.2304 | 0.8908 | met |
| level shifter output with vdig absent (project row) | ≤ 0.1 V | 3.405e-10 | 3.783e-12 | 9.430e-08 | met |
| level shifter delays, corners and crossings (project rows) | ≤ 30 ns | 4.765 | 11.02 | 8.729 | met |
| input switch resistance (project row) | ≤ 2 kOhm | 0.6278 | 0.8269 | 0.5219 | met |
| logic testbench failures (Icarus, no corner) | ≤ 0 | 0 |  |  | met |
| unknown outputs after reset (Icarus, no corner) | ≤ 0 | 0 |  |  | met |
| setup slack of the routed logic, slow and fast corners | ≥ 0 ns | 198.8 |  |  | met |
| hold slack of the routed logic, slow and fast corners | ≥ 0 ns | 0.1260 |  |  | met |
| route and DRC violations of the routed logic | ≤ 0 | 0 |  |  | met |
| DAC alone, worst step against its LSB, 16 seeds (project row) | ≤ 0.5 LSB | 0.2305 | 0.2452 | 0.2251 | met |
| DAC alone, span from code 0 to 63 (reported) | reported | 6667 | 7409 | 6072 | reported |
| amplifier gain at 1 Hz with its real load, extracted (dolma_ea.toml) | ≥ 40 dB | 71.33 | 70.17 | 84.31 | met |
| pass on-resistance at 20 mA, gate at ground, vbat 1.45 V, extracted with its straps (dolma_pass.toml) | ≤ 12.5 Ohm | 4.795 | 5.119 | 4.509 | met |
| driver's net current from the gate at rest, extracted (dolma_drv.toml) | ≤ 8 nA | 0.1749 | 0.005117 | 0.6082 | met |
| DAC's worst step against its LSB, 16 seeds, extracted (dolma_dac.toml) | ≤ 0.5 LSB | 0.2305 | 0.2452 | 0.2251 | met |
<!-- results: end -->

The model bench in the same run printed the model beside the whole regulator at tt, slow_cold and
fast_hot: integrated noise at 10 mA 26.72, 23.29 and 29.23 µVrms against 26.67, 23.19 and 29.31
(the row above); phase margin at 0.1 mA 60.4, 59.6 and 60.7° against 59.9, 59.7 and 59.8°; PSRR at
100 kHz, 20 mA 38.0, 35.7 and 37.6 dB against 40.0, 37.3 and 39.6 dB; the loop gain at 0.1 mA
over both breaks from 10 Hz to 100 MHz within 1.02, 1.07 and 0.93 dB rms. The model's block benches
take the pass, the driver and the DAC as their schematics (their devices are read by name) and the
amplifier as extracted, while the whole regulator runs the extractions, so the drawn pass's wiring
shows in these differences.

The planted faults are caught in that run: the multiplier's copy on node B fails the no-load
margin, a multiplier copy's drain strapped to node A in the layout script fails LVS, the
multiplier's unit (the sense diode and its ten copies) drawn at a quarter of its gate area fails
the datasheet's noise row at every corner while the model bench runs under it and follows it
(39.9, 35.6 and 42.6 µVrms from the model against 39.9, 35.3 and 42.9 from the noise bench at tt,
slow_cold and fast_hot, benches on a patched copy of 25a386e), and the search keeping the trial bit
on the wrong sense of dec fails the logic testbench.

`make crossings` ran each block's shortest bench and the whole start-up at four crossings on commit
cacc9a2 (doc/crossings.md): start-up calibrates and regulates within 1.2 mV at every one, and the
undershoot is met at all four (148.4 mV at ff, 85 C, 1.6 V is the highest); the five load-step rows
missed at the corners are missed there too, and the small-step rebound reads at most 0.23 (ss,
-40 C, 3.3 V). The full transient calibration ran on 16 seeds at each corner (`make
calibration-seeds` on beaa16b, whose circuits are those of ddae11c; the datasheet's "Output accuracy
over mismatch"): every seed calibrated and regulated, with vout within 4.6 mV of 1.2 V, the
divider's ratio error and the amplifier's finite gain included.

## The model

dolma/model.py is the regulator's small-signal and mismatch model in numpy and scipy, composed from
its blocks. The model bench (benches/model.py, `signoff sim signoff/dolma.toml model --corner C`)
measures each block alone at that corner: the amplifier with the DAC and the pass gate's load,
vout and the gate held; the pass with the gate driver; one multiplier unit, the sense diode and
its bias; the input switches; the divider. Each noise term enters the loop where its block puts it
(a current at the amplifier's output, at node A, at the gate or at vout, a voltage at fb), and the
loop is four nodes built from the measured admittances. kx, the capacitors' sizes and unit counts
and the wire estimates are read from the netlists by dolma/netlist.py, the one SPICE reader that the
layout script uses too, so an edit to a cell moves the model. Nothing is fitted to the whole
regulator: the same bench runs the whole regulator's .noise, its loop at 0.1 mA and its PSRR at
100 kHz, 20 mA only to compare. doc/model.md (written by `make model-sweeps`) gives the blocks, the
equations, each noise term beside the transistors' share, and the model's long sweeps: offset over
10,000 seeds, noise to 10 MHz, margin over load and PSRR over frequency.

## The drawn blocks

Four blocks are drawn, each by its own script in scripts/ from its schematic, with the kit's PCells
made through the klayout module one at a time and placed with gdstk; each script prints the two
rules the specification asks the project to measure itself (an N+ area outside a well within 20 µm
of a substrate tie, LU.b; the space beside wide lines) and stops if one is out. Each block has its
own configuration of kind analog (signoff/dolma_ea.toml, dolma_pass.toml, dolma_drv.toml,
dolma_dac.toml): DRC by the kit's KLayout deck, LVS by Magic and netgen, and one row on the block
alone simulated from its extraction. Every bench of signoff/dolma.toml simulates the extracted
amplifier, pass and DAC; the gate driver is drawn and signed off alone, but the regulator's benches
simulate its schematic (signoff/pending, drv_extracted: with its extraction the trim bench's
operating points failed to converge on some mismatch seeds). The latch, the level shifters, the
top's gates and the 200 pF array are schematics.

| block | script | area (µm²) | drawn as | its own row |
|---|---|---|---|---|
| dolma_ea | layout_ea.py | 146,333 | one NMOS row over a substrate tie, a PMOS row above with an n-well island for each body, a Metal3 channel between; input pair ABBA, top sources ABAB, the sense diode among its ten copies | gain at 1 Hz with its real load |
| dolma_pass | layout_pass.py | 6,824 | the 3 mm PMOS as four rows of 20 µm fingers under TopMetal1 and TopMetal2 straps for vbat and vout, the gate bus along the rows; the load sense inside the array, S2 and the discharge switch beside it; the divider's six units in a row with a dummy at each end, sensing vout at the port | on-resistance at 20 mA with the gate at ground, extracted with wire resistance |
| dolma_drv | layout_drv.py | 27,709 | the replica's 48 units around XMPD and XMPS, the bias sinks and mirrors interdigitated with dummies, the dip path's NMOS island over the channel beside XMPD so that r1 and d1 carry under 10 fF of wiring | net current from the gate at rest |
| dolma_dac | layout_dac.py | 32,985 | 70 units (the six bits, the reference diode, the rounding units) in a 5 × 14 common-centroid array ringed by 42 dummies, each bit's switches at its rows' end, the filter beside | worst step against the LSB, 16 seeds a corner |

Areas are signoff's figures (CELL.area_um2) from the runs of the configurations named in the
results above. The drawn blocks add up to 213,851 µm²; the 200 pF array's MIM alone is a further
133,334 µm² (20 units 81.65 µm square, not yet drawn), so the macro so far is about 0.35 mm² before
the latch, the level shifters and the wiring between blocks.

The pass's straps carry 20 mA within the kit's current-density rules at 105 C (the script prints
each strap's current against its rule; the closest is a Metal1 column, 0.27 mA against 0.36 mA), and
add 0.38 Ω to its on-resistance (4.80 Ω extracted against 4.41 Ω on the schematic, pass_ron bench at
tt). The regulator's benches simulate the pass from Magic's extraction reduced by
scripts/reduce_pex.py (`make layout`): its 150 fingers merged into the schematic's device and every
net lumped at its port, every capacitance kept. With the fingers apart every transient took twice
as long, and with the straps kept the trim bench's operating points failed on some seeds; the
straps stand in signoff/pending (pass_straps) with the dropout measured with them. The DAC is
simulated as Magic extracts it.

## The control logic

rtl/dolma_ctrl.sv sequences the enable, runs the 6-bit search, and adds power-good, recalibration on
request and a trim override with read-back (doc/datasheet.md gives the sequence and its timing). A
recalibration keeps pass_en high while run drops, so the amplifier is shorted and searched while the
pass gate holds its charge and vout stays put; the first calibration drops both and discharges vout.
The start-up and recal benches run the RTL under ngspice's d_cosim through Verilator, beside the
transistors. benches/dolma_ctrl_tb.sv is a self-checking testbench in Icarus around a behavioural
model of the analog side (the amplifier's offset, a DAC with weight errors, a latch with its own
offset and a metastable window): 281 offsets a quarter LSB apart over the range and past both ends,
200 draws with DAC and latch errors, en dropped at every cycle of the search, power-good timing,
recalibration, the override and read-back, and a reset mid-search. benches/dolma_ctrl_reset_tb.sv
holds every input unknown through reset, from power-up and from the middle of a recalibration, and
counts the output bits that are ever unknown afterwards. flow/run.sh takes the RTL through the kit's
stock OpenROAD flow to a routed block and times it alone at the slow and fast corners: flow/config.mk
sets only the design's sources, die, corners, slack margins and clock-tree clustering, and the
timing repair, track grid, routing adjustment and fill cells (decaps included) are the platform's.

## Set-up and commands

The project needs the machine image's ngspice 45 (with d_cosim), Verilator, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Magic and netgen
(through signoff), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The Python packages the project imports (numpy, scipy, gdstk, klayout, matplotlib,
pytest) are installed from PyPI by the make targets themselves when an import of them fails, and
by `.ci/run`, so the two commands below need nothing else on a fresh machine.

- `make sim` builds the control logic for d_cosim and the drawn blocks (the bench simulates the
  amplifier's, the pass's and the DAC's extractions), then runs the start-up bench at the typical
  corner:
  the supply ramps, the controller calibrates the amplifier, and the regulator settles at 1.2 V
  into 120 Ω. It prints the output error, the peak, the settling time, the trim code found and the
  time of power-good. On a fresh clone of 2436359 with an empty HOME it took 2 min 13 s on 8 cores
  (0.936 mV of output error, trim code 32); on a fresh clone of 98af588, 2 min 43 s, the same
  0.936 mV and trim code 32.
- `make test` draws the blocks, runs the Python tests, then `signoff run` on every configuration
  in `signoff/`, then prints `signoff/pending`. `.ci/run` calls it; on a clean clone with an empty
  HOME it took 19 min 47 s on 8 cores (commit 2436359, 2026-12-25).
- `make logic` runs the controller's testbench and reset test in Icarus.
- `make flow` takes dolma_ctrl through the kit's stock OpenROAD flow to a routed block in build/flow
  and times it at the slow and fast corners; it took 1.9 min with NUM_CORES = 2 here (flow bench,
  uncommitted tree over 1d520d4, 2026-12-25).
- `make layout` draws the four blocks (build/gds/dolma_ea.gds, dolma_pass.gds, dolma_drv.gds,
  dolma_dac.gds and their PNGs in doc/plots) and writes the pass's reduced extraction that the
  regulator's benches simulate (build/pex/dolma_pass.spice, through `signoff extract` and
  scripts/reduce_pex.py).
- `make antenna` runs the kit's KLayout antenna deck on every drawn cell in build/gds, which signoff
  does not check, and prints each cell's violation count (signoff/pending, row antenna).
- `make op-report` writes doc/op_report.md: every MOS device's region and |vds| - |vdsat| in the whole
  regulator (schematics) at 10 mA and at no load at each corner, and the devices beyond the kit's
  model cards' safe operating area.
- `make plots` runs the typical-corner benches that the datasheet's curves come from, and the psrr
  bench at the three corners, and draws them.
- `make datasheet` (VALUES = a run's spec/values.csv, EA_VALUES = the amplifier's) writes the tables
  between the marker comments of README.md and doc/datasheet.md from that run's values.
- `make cload-sweep` and `make tolerances` run the loop bench with capacitance added at vout, and the
  start-up and loop benches with vref, ibias and the clock off nominal, and write their tables into
  doc/datasheet.md with their commit; both are too long for CI.
- `make crossings` runs each block's shortest bench and the whole start-up at the crossings of
  crossings/dolma_crossings.toml and writes doc/crossings.md; `make calibration-seeds` runs the
  full transient calibration on 16 seeds a corner and writes its table into doc/datasheet.md;
  `make model-sweeps` runs the model bench at each corner and sweeps the model (doc/model.md). All
  three are too long for CI.

`signoff` ends with one line, and only `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the run ends `SIGNOFF OPEN`.

## Using DOLMA

The macro's ports are vbat, vdig, gnd, vref, ibias and vout, and the ten controls and dec that run
to and from dolma_ctrl in the digital domain (doc/datasheet.md, "Pins"). Every control is safe at 0:
with run and pass_en low the pass gate is clamped to vbat and vout is discharged. en must stay low
until vbat is at least 1.6 V and vref and ibias have settled, because the controller sees none of
them and would otherwise calibrate on a dead rail. A recalibration is for an idle domain: nothing
regulates during its 22 µs search, and pgood is low until the loop has settled again.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; dolma_dac.spice is typed out by scripts/gen_dac.py |
| benches/ | ngspice decks, one a figure group, the controller's SystemVerilog testbenches, and the command benches and post scripts in Python |
| rtl/ | dolma_ctrl and its d_cosim wrapper |
| dolma/ | the model, the noise integrator, the loop-margin reader, the gm/ID lookup, and the logic's and the flow's figure readers |
| flow/ | the OpenROAD configuration, constraints and script of dolma_ctrl (`make flow`) |
| scripts/ | gm/ID tables (`make gmid`), the DAC netlist, the amplifier's layout, the fault patches, the crossings, the plots |
| signoff/ | the locked limits, the regulator's and the drawn amplifier's configurations, the pending list |
| crossings/ | the crossing corners, for `make crossings` |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | the datasheet, design failures, the review table, the model's records, recorded runs, plots |
