Design review
=============

DOLMA's plan was reviewed before any circuit existed (findings R1 to R15), four further cases were
worked by hand against the first landing, and the first landing itself was reviewed by rerunning its
benches off their locked points (R16 to R21, measured) and by reading the revised plan (R22 to R26,
hand estimates); R27 and R28 were found while the corners were closed on the extracted amplifier, R29 with
the recalibration and R30 with the StrongARM latch. R31 to R34 are from the third review, which reran
the benches of the landing of ca6f025 off their locked points with probes added; R35 to R39 came
from an audit that reran the landing of ca6f025 and read its documents against that run; R40 to
R44 are a further reading of the direction that followed, and R45 came from starting the project
on a fresh clone as a newcomer would.
This table is the project's one record of those findings. Every figure in its last column is from
the whole ``make test`` on a clean clone of commit ddae11c, unless the row names another run (a
what-if, a long sweep or a patched copy). Every figure is from the benches of signoff/dolma.toml as
they were then, which simulated the error amplifier's extracted layout and the other blocks'
schematics. The pass device, the gate driver and the DAC have been drawn since, and the benches now
simulate their extractions too; the README's results give that later run's figures, and this
table's were not rerun with them.

What drawing the pass, the driver and the DAC ran and found (runs named in doc/failures.md, "Drawn
pass, driver and DAC"; the clean-clone runs of 2436359 and bdfc10d gave the same values): the drawn
driver's first placement put 57 fF on r1 and 45 fF on d1 and took the undershoot at fast_hot to
157.6 mV, past its 150 mV limit (redrawn: 9.6 and 6.7 fF, 138.7 mV with the driver extracted, 133.8
mV in the clean-clone run with its schematic); the pass's first straps added 0.59 Ohm and its first
divider tap sensed vout across them (0.38 Ohm and a Kelvin tap now); Magic's 150 separate pass
fingers doubled every transient (merged by scripts/reduce_pex.py); with the driver extracted, or
its schematic split into the drawn units, the trim bench's operating points failed to converge on
2 to 5 of 16 seeds at tt, so the regulator simulates the driver's one-device schematic and the pass
without its straps (signoff/pending, drv_extracted and pass_straps); and the driver's rest current,
0.6 nA at most nominally, reaches 31.5 nA over 16 mismatch seeds at slow_cold (drv_idle_mismatch).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and the last result
   * - R1
     - A 0.1 to 20 mA step needs the gate to slew 3 to 5 V/us; the multiplier's current is an Iq
       line of its own and adds to the untrimmed offset; a gm-tracking span shrinks when cold.
     - high
     - Load step budgeted by charge; the multiplier's current counted in Iq; the DAC span is
       printed at slow_cold.
     - rows iq (117.7 uA at tt), undershoot (89.8 to 142.5 mV, met), offset_untrimmed,
       trim_span_cold (both over 48 samples; figures in the README)
   * - R2
     - At 0.1 mA the output pole sits near the unity-gain frequency; a switch in the gate path adds
       a pole.
     - high
     - No switch in the gate path; the amplifier's tail follows the load.
     - row phase_margin: worst 59.9 deg
   * - R3, R9
     - ea_out on a rail moves too slowly for one cycle a bit, and latch kickback disturbs it.
     - high
     - A comparison node cmp, reset to dside while each trial bit is set, integrates for a cycle.
     - row offset_trimmed (at most 1.01 mV over 48 samples); startup rows
   * - R4
     - A transmission gate in series with the pass gate is off at slow_cold over part of the range.
     - high
     - ea_out is wired to the gate; calibration switches only DC cascode lines.
     - rows phase_margin and undershoot at slow_cold
   * - R5, R14
     - The multiplier is the largest noise term, and the budget counted it too low.
     - high
     - Node B's twin replaced by a sink that copies nothing; the sense-bias line filtered to vbat.
     - rows noise and noise_stretch: 23.2 to 29.3 uVrms at 10 mA (stretch met at every corner); row
       model_noise, whose model takes the multiplier's copies, sense diode and sense bias from
       their own bench and puts each where it enters the loop: 0.02 to 0.04 dB from the
       transistors
   * - R6
     - With vdig absent the shifters' states are random and the pass can turn on.
     - high
     - Controls safe at 0, a vbat-side detector holds run_h low while vdig is absent.
     - rows startup_vdig_late (at most 1.04 mV), startup_vdig_absent (at most 8.0 mV at vout)
   * - R7
     - Sfb passes 1.0 V from a 1.6 V rail through a high resistance.
     - medium
     - Body-tied hv PMOS switches, 40 um wide.
     - row input_switch_resistance: 0.52 to 0.83 kOhm (limit 2)
   * - R8
     - A plain shifter never flips at ss, -40 C, vbat 3.3 V, vdig 1.08 V.
     - high
     - Input-gated limiters in series with the cross-coupled pull-ups.
     - rows lvlsh_cold_high_rail (5.1 ns), latch_cold_high_rail (no wrong decision); doc/crossings.md
   * - R10
     - Recalibration at light load: Cc feeds the sense diode while vout decays, an offset the SAR
       trims in.
     - medium
     - Sdis discharges vout in the first calibration. A recalibration on request keeps the pass
       enabled (pass_en high, run low): the amplifier's regulating cascodes cut ea_out off, the
       gate holds its charge, S2 and Sdis stay off, and vout does not move while the search runs.
     - rows recal_low, recal_peak, recal_code (recal bench, no load; the code found again with a
       shift of 0 LSB against 1 allowed; vout 1.181 to 1.233 V at the three corners)
   * - R11
     - A current-sink load drives vout negative with the pass held off.
     - high
     - The start-up bench loads vout with 120 Ohm.
     - rows regulation_tt (0.94 mV), regulation (at most 1.04 mV)
   * - R12
     - Undershoot budgeted from the average gate swing.
     - high
     - As R16.
     - as R16
   * - R13
     - At 20 mA the non-dominant poles pair up and the loop gain can peak above 0 dB again.
     - high
     - Loop gain by double injection at fb and at the gate; every 0 dB crossing counts.
     - loop bench, tests/test_loop.py
   * - R15
     - Sixteen seeds of transient calibration at three corners exceed the CI time.
     - medium
     - The trim bench searches by short transients per bit; the full transient calibration over
       seeds is ``make calibration-seeds``.
     - README (CI time); ``make calibration-seeds`` (16 seeds a corner on beaa16b, every seed
       within 4.6 mV at vout; the datasheet's "Output accuracy over mismatch")
   * - case 1
     - The loop broken at fb leaves local loops closed, so a poorly damped local loop can pass.
     - high
     - Double injection at fb and at the gate; the reader counts encirclements and right-half-plane
       poles over both breaks, and pm_deg is the worst of both.
     - rows phase_margin, phase_margin_no_load; tests/test_loop.py
   * - case 2
     - A code found at one temperature leaves more than 1.5 mV at the other.
     - high
     - The DAC's reference is a replica of the input pair with vref/43 across its gates; the
       multiplier's sense diode and node B's sink diode sit under cascodes at their copies' drain
       voltage, so their copy ratios hold over temperature.
     - row offset_trimmed_held: at most 0.86, 1.07 and 0.81 mV at tt, slow_cold and fast_hot (16
       seeds each)
   * - case 3
     - Keep-or-clear ends below the target, so the residual spans a whole LSB.
     - medium
     - Two units sink from trim_b in calibration only.
     - row offset_trimmed
   * - case 4
     - With en up before vbat the controller calibrates on a dead rail.
     - high
     - A rule of use: en stays low until vbat is at least 1.6 V and vref and ibias have settled.
     - rule only (README, "Using DOLMA")
   * - R16
     - Undershoot 192 mV at fast_hot: the amplifier pulls the gate with about 20 uA.
     - high
     - dolma_drv: first capacitively coupled class-AB stages (three attempts, 165.7 mV at fast_hot),
       now ground-referenced common-gate detectors and output devices idling at a few nA (R31).
     - row undershoot: 111.9, 89.8 and 142.5 mV at tt, slow_cold and fast_hot, met
   * - R17
     - Release 20 to 0.1 mA: vout peaks at 1.402 V.
     - high
     - The driver's pull-up half; at ss, -40 C, 3.3 V the driver relaxed and latched vout at 2.44 V,
       mended by a replica for the pull-down stage and 10 kOhm in the pull-up's source.
     - row release_peak: 1.311, 1.287 and 1.346 V, missed at fast_hot after three attempts of each
       driver, pending; row release_cold_high_rail: 1.278 V
   * - R18
     - At no load the fb margin is 19 to 22 deg; the loop reader passed a 378 deg reading, dropped
       inverted breaks and judged a local crossing.
     - high
     - A coupled 20 uA minimum pass current; dolma/loop.py mended (wrapped phase, Nyquist count,
       sign errors fail).
     - rows phase_margin_no_load (46.6 to 47.7 deg, bleeder at 28 uA), no_load_step_rebound (at most
       0.0002), small_step_rebound (at most 0.15); tests/test_loop.py
   * - R19
     - The trimmed offset moves with load and with temperature.
     - high
     - gm-tracking DAC reference; the adaptive tail's current returned to both folding nodes; the
       output mirror out of triode.
     - rows offset_trimmed_light (at most 1.17 mV), offset_trimmed_heavy (at most 0.99 mV),
       offset_trimmed_held (as case 2)
   * - R20
     - Node B's twin doubles the largest noise term.
     - high
     - A low-gm sink on node B; the vbs line filtered to vbat.
     - as R5
   * - R21
     - 70% of the compensation is a plain Miller capacitor.
     - medium
     - Three attempts to move it into the multiplier (doc/failures.md) each lost margin at 0.1 mA;
       the split stays kx*Cc = 5 pF beside Cm = 11.5 pF.
     - doc/failures.md, "Compensation split"
   * - R22
     - A slow vbs filter still settles at the first trim trial and the search ends on a rail code.
     - high
     - The filter resistor is shorted while run = 0.
     - rows regulation and startup_peak at three corners
   * - R23
     - A driver keyed to the dip alone gives too little current.
     - high
     - First a gain stage of about 8 ahead of the driver devices; now a common-gate detector whose
       current drives a resistive node and an exponential output device (R31, R40).
     - as R16
   * - R24
     - A common-gate buffer leaves the diode node's pole.
     - medium
     - Tried as attempt 3 of the compensation split; not kept.
     - doc/failures.md
   * - R25
     - From 0 mA the gate starts further from conduction.
     - high
     - Minimum pass current and driver chosen together.
     - rows step_from_zero_low and step_from_zero_peak: 1.018 V low and 1.357 V peak at fast_hot
       (1.057 and 1.320 V at tt), missed, pending with the release row's attempts
   * - R26
     - The driver's idle currents meet at the gate, an offset calibration never sees.
     - high
     - Both output devices rest on one replica at 1 to 5 nA (2.59 and 2.55 nA at tt with no
       mismatch, operating point on the drv branch at 89c28a6), parked while run = 0 (R42).
     - offset rows over 48 samples (figures in the README)
   * - R27
     - The offset trimmed at 10 mA and held at 0.1 mA grew from at most 0.72 mV (trim bench at
       slow_cold on the trim DAC's branch) to 1.37 mV at slow_cold once the driver's no-load
       change (bleeder at 24 uA, pull-down stage at 200 kOhm) joined it.
     - medium
     - None yet; the row is met (1.17 mV at slow_cold). The driver's idle imbalance at light load (R26) is the
       suspect, not measured on the merged design.
     - row offset_trimmed_light
   * - R28
     - After the pull-down stage got its own replica, the pull-up read the slow start-up ramp at
       slow_cold as a rise and held the gate: settling after en took 78 us against 32 us.
     - medium
     - The pull-up's park was released with a 37 us time constant, after the ramp. The
       ground-referenced driver's output devices idle at nA and only slow the ramp, so the delay
       is gone.
     - row settle_stretch: 33.0, 37.1 and 29.8 us at tt, slow_cold and fast_hot
   * - R29
     - While a recalibration holds the gate, nothing regulates: the driver's idle mismatch (R26) and
       the charge the cascodes leave on ea_out as they open integrate on the gate and Cm, and vout
       drifts at about I/Cm (29 nA on 11.5 pF is 2.5 mV/us, 60 mV over the 24 us search).
     - medium
     - None in the circuit. Recalibration is specified at no load, with pgood low until the loop is
       released and settled again. The recal bench measured a drift of 23 to 36 mV over the 22 us
       hold with no mismatch (1.202 to 1.237 V), recovered within 1 us of release; on 4 mismatch
       seeds at fast_hot vout stayed within 1.192 and 1.257 V and the code moved at most 1 LSB
       (`signoff sim ... recal --samples 4` on a7a3273).
     - rows recal_low and recal_peak

   * - R30
     - The StrongARM with complementary pairs that replaced the double-tail: at 0.3 V inputs and
       fast_hot, 3.3 V, a 0.5 mV input is decided backwards, because the cross pull-downs' gate
       capacitance carries na's fall onto the wrong output (latch bench copy with 0.5 mV, outside
       the project).
     - low
     - None. The latch sees the residual integrated on cmp for a cycle (about 0.2 V for 0.4 mV), not
       the residual itself, and its bench's 2 mV are decided right at every corner and crossing.
       Smaller cross pull-downs fixed the 0.5 mV case but stopped one trim seed on the simulator's
       step control, and were taken back.
     - rows latch_decisions, latch_cold_high_rail, latch_hot_low_rail; the trim rows over 16 seeds
   * - R31
     - Undershoot 165.7 mV at fast_hot: of the gate's 181 mV, 123 mV came through Cm from vout's own
       fall; the active charge was 0.86 pC, the multiplier's held at its 1 uA sense bias and the
       driver's late behind a 0.5 uA first stage and a 3.5 MHz high-pass on its PMOS inputs.
     - high
     - dolma_drv rebuilt: vout couples into the source of a common-gate NMOS (0.5 pF) and of a
       common-gate PMOS (2 pF); each one's current above its bias drives a resistor to one
       replica node, which drives an output device idling at 1 to 5 nA, with a source resistor
       against -40 C overdrive. Attempts in doc/failures.md, "Ground-referenced gate driver".
     - row undershoot: 111.9, 89.8 and 142.5 mV; release_peak 1.346 V at fast_hot, pending;
       ``make crossings`` (doc/crossings.md)
   * - R32
     - PSRR at 100 kHz at slow_cold read 22.5 dB at 0.1 mA and 22.8 dB at 1 mA against 25.4 dB at
       20 mA: the adaptive tail is on its fixed 10 uA, and the gate's capacitance to vout and
       ground (Cm above all) draws s C v_bat that only the loop supplied.
     - high
     - 10 pF from vbat to the source of node B's sink cascode: its current carries the gate with
       vbat. A larger fixed tail gained 1.9 dB and cost 9 deg of the no-load margin.
     - row psrr_light: 33.0 to 35.3 dB at 0.1 and 1 mA, row psrr 35.8 to 38.3 dB at 20 mA, with
       the new driver
   * - R33
     - Noise at fast_hot, 0.1 mA: 42.7 uVrms against 29.4 at 10 mA; gm1 falls with the tail while
       the multiplier's copied noise stays.
     - low
     - None: the specification's rows are at 10 mA, where the stretch is met; the light-load
       figure is held by its own row at the acceptance limit.
     - row noise_light: 32.2, 38.1 and 42.6 uVrms at slow_cold, tt and fast_hot
   * - R34
     - Iq 115.6 uA at tt against 120: nothing left for a faster driver.
     - medium
     - No cuts (R44): the new driver's stages take 2.7 uA against 4.8 uA (iq bench on the drv
       branch at 89c28a6), and the bleeder went from 24 to 28 uA for the no-load margin.
     - row iq: 117.7 uA at tt; row iq_corners: 113.0 uA at slow_cold, 121.8 uA at fast_hot
       (the specification's limit is at tt); the datasheet's table
   * - R35
     - The model's noise agreed within 0.06 dB mostly by construction: every term but the
       multiplier's and the divider's came from the .noise of the whole core opened at fb, the
       loop's output conductance, extra gate capacitance (12.7 pF), driver term and supply share
       were fitted to that deck's AC, and kx, capacitor sizes and counts were typed in.
     - high
     - The model bench measures each block alone (amplifier with its real load, pass with driver,
       multiplier unit and sense bias, input switches, divider) and the model composes them; kx,
       sizes, counts and wire estimates are read from the netlists by one reader (dolma/netlist.py)
       that the layout script shares. The gate break's 5 to 12 deg came from the fitted 12.7 pF,
       which the pass and driver do not have (5.0 pF at 10 mA), and from breaking at the pass's gm
       rather than at the node; the model now takes the loop bench's double injection.
       Attempts in doc/failures.md, "Model".
     - row model_noise: 0.015, 0.037 and 0.024 dB; the model bench prints its margin at
       0.1 mA and PSRR at 100 kHz, 20 mA beside the transistors' (60.3 against 60.3, 59.5
       against 59.9 and 60.5 against 60.3 deg; 37.3 against 38.3, 35.2 against 35.8 and 36.9
       against 37.9 dB at tt, slow_cold and fast_hot)
   * - R36
     - The sense-diode fault put 6 uA beyond the trim range, was caught by the regulation row and
       stopped the model bench at slow_cold.
     - medium
     - Fault multiplier_unit_area: the sense diode and its ten copies drawn at a quarter of their
       gate area with the same W/L, so the copy ratio and the trim hold and the flicker power of
       the multiplier's term grows fourfold. The model bench runs under it at every corner and
       follows it (39.9, 35.6 and 42.6 uVrms against 39.9, 35.3 and 42.9 from the transistors at
       tt, slow_cold and fast_hot, patched copy of 25a386e); the datasheet's noise row (32 uVrms at
       10 mA) catches it at every corner.
     - [[fault]] on row noise_datasheet (26.7, 23.2 and 29.3 uVrms clean)
   * - R37
     - dolma/noise.py integrated an all-zero spectrum to 0 uVrms, dolma/logic.py reported no
       unknown output from a reset test that sampled nothing, and tests/test_gmid.py checked the
       table script's own formula.
     - high
     - A spectrum point that is zero, negative or not finite fails; the reset test's sample count
       and bit vector are read, and no samples fails; the gm/ID tests pin gm/ID, ID/W and the
       noise against width of the kit's devices from an ngspice run, typed in.
     - tests/test_noise.py, tests/test_logic.py, tests/test_gmid.py
   * - R38
     - Waivers not written down: the routed controller's density markers, no antenna rules on the
       drawn amplifier, and a flow called stock that changed four of its settings.
     - medium
     - The density markers (13 with the platform's fill) and the antenna check stand in
       signoff/pending with their reasons; ``make antenna`` runs the kit's KLayout antenna deck on
       every drawn cell (dolma_ea: 0 violations); each of the four settings was set back to
       stock alone and all together, every run met the flow rows, and the flow is now stock (doc/failures.md, "Logic
       flow"). warn=1 flags nothing with this kit, whose cards check their voltage limits only
       with SWSOA on; ``make op-report`` reads them from the operating points instead
       (doc/op_report.md), and what it finds stands in signoff/pending as row soa.
     - rows flow_setup, flow_hold, flow_route; pending rows flow_density, antenna, soa
   * - R39
     - PSRR at 20 mA fell to 0.27, -0.03 and 0.05 dB near 7 MHz (audit's run of ca6f025), and the
       datasheet gave neither
       that nor spot noise, reference noise, regulation, disabled current or the stable range of
       added capacitance.
     - medium
     - The datasheet gives them from named runs: PSRR to 10 MHz at 0.1, 1 and 20 mA with its spot
       values and 0 dB crossing, spot noise, the reference's gain and the noise it may add, load
       and line regulation, the spread of vout over the calibrated seeds, current when disabled,
       the short-circuit current, the largest added capacitance at vout, and tolerances of vref,
       ibias and the clock. They show what a user must plan for: no power-down (70 to 77 uA with en
       low until ibias is cut), no current limit (89 to 638 mA into a short), at most 20 pF added
       at no load, and rejection near 0 dB (least -0.16 dB at 1 mA, slow_cold) in the megahertz
       range.
     - doc/datasheet.md; the reported rows psrr_1k to psrr_0db, noise_1k to noise_1m, vref_gain,
       vref_noise_budget, load_regulation, line_regulation, off_current and short_current; ``make
       cload-sweep``, ``make tolerances``, ``make calibration-seeds``
   * - R40
     - A linear common-gate detector mirrored with gain M is a Miller capacitance M*Cs and takes
       about 2.5 dB of PSRR at 100 kHz.
     - high
     - The detector's current drives a resistive node and an exponential output device; the small
       signal left, Cs*R*gm per half, is 0.08 to 0.37 pF in all at the three corners (operating
       points on the drv branch at 89c28a6).
     - rows psrr (35.8 to 38.3 dB) and psrr_light (33.0 to 35.3 dB)
   * - R41
     - The same linear detector copies its bias sink's noise M^2-fold onto the gate, about
       20 uVrms more.
     - high
     - As R40: the sink's noise reaches the gate only through output devices at a few nA.
     - rows noise (26.7, 23.2 and 29.3 uVrms) and noise_stretch, met at 10 mA
   * - R42
     - Linear halves idling at about 1 uA differ by 0.4 uA at the gate: 3.6 mV calibration never
       sees, and a drifting vout while a recalibration's search floats the gate.
     - high
     - One replica for both output devices at a few nA, both parked on run_hb.
     - offset rows over 48 samples; rows recal_low (1.181 to 1.198 V) and recal_peak (1.207 to
       1.233 V)
   * - R43
     - A class-AB sense in the multiplier copies two diodes' noise kx^2-fold onto node A and drifts
       on a held code.
     - high
     - The multiplier stays class A. Three more attempts at moving the compensation into it, with
       the copy ratio lowered, are recorded and not kept (doc/failures.md, "Compensation split").
     - noise_stretch; offset_trimmed_held
   * - R44
     - The proposed Iq cuts each break a row: half the bleeder the no-load margin, no node-B sink
       the trim span, thinner folded legs the release's pull-up.
     - high
     - No cuts; the bleeder grew to 28 uA instead, because the new driver no longer adds the old
       stages' small-signal gain at no load.
     - rows phase_margin_no_load (46.6 to 47.7 deg), trim_span_cold, release_peak, iq
   * - R45
     - ``make sim`` on a fresh clone stopped at once: the amplifier is simulated from its layout,
       which its target did not build, and the drawing's Python packages came only from
       ``.ci/run``.
     - medium
     - ``make sim`` builds the logic and the layout, and every target installs the Python packages
       it imports when they are missing.
     - ``make sim`` on a fresh clone of ddae11c with an empty HOME: 0.94 mV of output error,
       2 min 21 s
   * - R46
     - The datasheet gave megahertz PSRR and the ibias-off current as general; their benches load
       vout with 60 Ohm and feed ibias through 20 MOhm.
     - low
     - Both conditions named; the leakage figures withdrawn.
     - Datasheet, Supply rejection and Quiescent current
