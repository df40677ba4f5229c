# Design failures

Each entry is a failure met while building DOLMA: what failed, its cause, and the fix. Figures are
from the schematic at the typical corner unless the entry says otherwise; the run is named. Entries
written while the corners were closed on the extracted amplifier (the last ones of each section)
are from single `signoff sim` benches on the commits they name or on the helpers' branches; the
design's current figures are the README's, from the clean-clone run it names.

## Error amplifier and compensation

**Loop unstable with kx·Cc = 25 pF.** The first cut (Cc = 2.5 pF, sense diode at 2 µA, 2.5 pF direct
Miller capacitor) had a phase margin of -35° at 0.1 mA (plain ngspice AC deck, loop broken at fb).
The sense pole gm_s/(Cc + C_d) sat at 2.2 MHz, so above it the multiplier behaves as a conductance
kx·gm_s and, with the output pole at light load, forms a pole pair with a damping of about 0.13.
Fix: a smaller Cc and a larger direct Miller capacitor Cm, so that the multiplier's share of the
compensation ends below its sense pole and Cm damps the pair at every load.

**Output noise 71 µVrms.** The first cut's sense diodes and their PMOS bias sources were the largest
terms, because every noise current at a sense node is copied ten times into a folding node. Fix: the
sense current was halved to 1 µA, Cc cut to 0.5 pF, and the sense bias given its own line (37.8 µVrms,
noise bench, tt).

**Output noise 35.7 µVrms with a twin multiplier on node B.** The twin (its own diode, copied ten times
into node B to balance A's DC current) copied its diode's noise as well: 47.7% of the noise power at
tt, beside 48.7% from the multiplier on node A (noise bench: 35.7, 30.0 and 40.0 µVrms at tt,
slow_cold and fast_hot). Fix: node B gets a sink that copies nothing from a sense diode. Five units of
XMPSA feed a long-L diode at gm/ID 8 that two equal units copy into B, so B's 10 µA tracks A's with the
sense bias, and its copied noise is small because its gm is low and its area large. The sense-bias
line vbs gets a 1.4 MΩ rhigh and a 10 pF cap_cmim to vbat, shorted by a transmission gate while
run = 0. Noise bench: 25.8, 22.0 and 28.8 µVrms at tt, slow_cold and fast_hot. Iq rose from 78.0 to
82.9 µA (iq bench, tt). Start-up bench: 0.68, 0.027 and 0.78 mV of output error at tt, slow_cold and
fast_hot, codes 33, 36 and 32, peak 1.2008 V, so the filter does not hold the search on a rail code.

**A's copy drifted with vbat once the twin was gone.** The ten copies under node A (L = 2 µm) see the
whole supply change on their drains, and nothing on node B changes alike any longer: about 1.4 µA
more from 1.6 to 3.3 V by the gm/ID tables' output conductance, an estimated 12 mV of input offset
after calibration.
Fix: a weak-inversion cascode under each folding node (XKAC, XKBC) on the line vc, biased from vbs
through one more unit. Over 1.6 to 3.3 V the input offset moves 0.49 mV at tt and 0.45 mV at slow_cold
(DC operating points of the noise bench's fixture with vbat stepped), against 0.24 mV with the twin.

**Gate-loop margin at 0.1 mA of 35° to 46°.** Measured with the Middlebrook probe at the pass gate,
which opens the multiplier's and Cm's local loop as well as the main one. At 0.1 mA the pass
transconductance is about 3 mS, so the local loop crosses over near gm_p/(2π·200 pF) = 2.5 MHz,
close to the main loop's 1 to 1.5 MHz. A 10 kΩ rppd in series with Cm (a nulling zero at 1.9 MHz)
was tried and made the gate loop unstable from 1 to 20 mA, so it was removed. Fix: the amplifier's
tail has a fixed 10 µA plus 1/1500 of the pass current, so the GBW is about 0.87 MHz at 0.1 mA and
1.3 MHz at 20 mA. Margins now 66° (fb) and 53° (gate) at 0.1 mA (loop bench, tt).

**A second operating point with the adaptive tail.** The trim bench's regulation operating point
settled with the pass fully on (vout 2.46 V at 2.5 V): the sense PMOS then fed a tail larger than
the top current sources, both folding nodes fell to ground and the amplifier held the gate low. The
same state can follow a fault or a large transient in silicon. Fix: XMAL, a series device on the
vbnc line, limits the adaptive tail to about 12 µA, below what the folding nodes can carry.

**Supply rejection and undershoot against the input pair's inversion level.** Moving the input pair
to gm/ID 11 with twice the tail, to double the current that slews the gate at the same GBW, gave
56 µVrms of noise, 22 dB of PSRR and a GBW of 0.69 MHz, so it was dropped.

**The loop broken at fb reads a negative DC gain at slow_cold, 5 and 20 mA.** With fb opened, the
adaptive tail still closes a local loop (gate down, more sense current, more tail, ea_out down), and
at 1.6 V, where the top current sources sit 0.14 V from vbat, it has a DC gain above 1. The opened
system then has a right-half-plane pole near 40 Hz, and its margins mean nothing. A transient with
a 10 mV reference step at the same point regulates. Fix in the measurement: the gate probe opens
every loop, so the loop bench reports the fb margin only where the fb break opens cleanly (rhp_f = 0)
and pm_deg is the worst of the clean ones. The local loop itself stays; XMAL bounds where it can go.

**Supply rejection of 22 dB at 0.1 and 1 mA.** With the psrr bench at a load parameter, PSRR at
100 kHz read 22.49, 22.82 and 25.42 dB at 0.1, 1 and 20 mA at slow_cold, 22.21, 22.63 and 26.48 dB
at tt, 21.87, 22.36 and 26.64 dB at fast_hot (psrr bench, ca6f025 with that bench, amplifier
extracted), against 25 dB. Below a few mA the adaptive tail is on its fixed 10 uA, and the loop gain
at 100 kHz is 9.5 dB at 0.1 mA against 13.5 dB at 20 mA (loop bench, fb break, slow_cold). Cause: the
gate follows vbat already (1.007 of vbat at 100 kHz, slow_cold, 1 mA), but Cm and the gate's other
capacitance to vout and ground, about 16 pF, then carry s C v_bat, and only the amplifier supplies
it, from an error at fb. What-ifs at slow_cold, 1 mA (schematic amplifier, 22.80 dB as it stood): an
ideal current s C v(vbat) into the gate gave 25.9, 32.7 and 48.1 dB for C = 5, 11.5 and 16 pF; the
driver on a quiet supply 24.8 dB, so its PMOS inputs carry about a fifth of the ripple; the top
sources, the bias lines or the sense-bias line each on a quiet supply moved it by 0.1 dB or less.
A fixed tail of 14 uA in place of 10 gave 24.4 and 24.7 dB at 0.1 and 1 mA but 40.3 deg at no load
(49.2 as it stood), because the light-load bandwidth grows with it, and about 4 uA of Iq (schematic
amplifier, slow_cold). Fix: 10 pF from vbat to kb, the source of node B's sink cascode XKBC. Its
current passes XKBC and the output cascode onto the gate in the sign that carries the gate with
vbat, so the loop no longer has to; kb carries no loop signal, so margins and noise stay. Now 30.53,
30.86 and 32.38 dB at slow_cold, 31.56, 32.00 and 35.72 dB at tt, 31.97, 32.50 and 36.64 dB at
fast_hot (psrr bench, cd9c873, extracted); no-load margin 48.2, 49.3 and 48.6 deg; noise at 0.1 mA
32.9, 38.3 and 42.7 uVrms and at 10 mA 23.9, 27.0 and 29.5 uVrms; Iq 115.6 uA at tt (loop, noise, iq
benches, cd9c873). The amplifier grew from 126,343 to 146,333 um2.

## Compensation split (attempts recorded)

With the twin gone, the aim was to move the compensation into the multiplier (kx·Cc > Cm) and keep
45° (aim 55°) at 0.1, 1, 5 and 20 mA at the fb and gate probes. Kept: Cc = 0.5 pF, Cm = 11.5 pF
(kx·Cc = 5 pF). Its worst margins are 52.8, 53.0 and 52.3° at tt, slow_cold and fast_hot, all at the
gate probe at 0.1 mA (loop bench; the main loop read from loop_gain.txt). Every attempt below was run at
tt only, because each failed there.

| attempt | kx·Cc | Cm | noise, tt | worst margin, tt | cause |
|---|---|---|---|---|---|
| 1: Cc 0.8 pF | 8 pF | 8.5 pF | not run | 43.4° (gate, 0.1 mA) | the sense pole gm_s/(Cc + C_d), 19 µS over 1.45 pF, falls to 2.1 MHz, next to the gate loop's 2.3 MHz crossing |
| 2: as 1, sense diode and copies 6 µm by 1 µm | 8 pF | 8.5 pF | 37.7 µVrms | 48.2° (gate, 0.1 mA) | a quarter of the gate area quadruples the flicker of the diode and its ten copies |
| 3: as 1 with Cc 0.9 pF, a common-gate PMOS (1 µA, gm/ID 22) between Cc and the diode, diode and copies 1.8 µm by 4 µm at gm/ID 8 | 9 pF | 7.5 pF | 23.0 µVrms | 31.6° (gate, 0.1 mA) | at the diode's own 1 µA the buffer's gm (about 25 µS) is no larger than the old diode's, so the Cc node and the diode node make two poles near 4 MHz |

The limit is the sense current: the buffer's pole needs several µA in the buffer, and without a
bleed at the sense node every µA of it is copied ten times into A and again into B's sink, beyond
the quiescent-current budget. Attempt 3 shows that the long, low-gm diode lowers the noise
(23.0 against 25.8 µVrms), so a buffer with its own current and a quiet bleed is the next step.

A second round lowered the copy ratio instead of buffering the sense node. The sense pole is
gm_s/(Cc + C_d) = kx·I_s·(gm/ID)/(kx·Cc + kx·C_d), with kx·I_s = 10 µA fixed by node B's sink, and at
kx = 10 the copies' own gates (kx·C_d near 8 pF) cost more than Cc. n_d diode units, each a unit of
the ten copies with its own 1 µA sense-bias unit, set kx = 10/n_d and lower kx·C_d with it; the copied
noise, kx²·n_d units, falls as 1/n_d. Figures from single `signoff sim` benches on the extracted
amplifier, uncommitted trees on the comp branch over ca6f025 (loop at no load, 0.1, 1, 5 and 20 mA;
noise at 10 mA; PSRR at 100 kHz, 20 mA; undershoot 0.1 to 20 mA). ca6f025 itself read 49.3° (no load,
gate) and 58.0° (0.1 mA, gate), 27.0 µVrms, 26.5 dB and 131.0 mV at tt on the same benches.

| attempt | kx·Cc | Cm | worst margin, tt / slow_cold / fast_hot | noise, µVrms | cause |
|---|---|---|---|---|---|
| 4: two diode units (kx = 5), Cc 1.8 pF | 9 pF | 7.5 pF | 43.3° (0.1 mA, gate) / not run / not run | 23.3 (tt) | the sense pole, 38 µS over 2.7 pF, stays near 2.3 MHz while the multiplier carries 55% of the compensation |
| 5: three diode units (kx = 10/3), Cc 2.5 pF | 8.3 pF | 8.2 pF | 46.8° (no load) / 43.1° (0.1 mA) / 47.2° (no load), all at the gate break | 22.0, 19.7, 23.7 | the pole rises to about 2.6 MHz, but node A's path (folded cascode, output mirror near 20 MHz) still lags Cm's direct one at the gate loop's 3.2 MHz crossing at slow_cold. PSRR 28.9, 27.5, 29.2 dB; undershoot 124, 97, 157 mV |
| 6: as 5 with Cc 2.8 pF, diodes and copies at half the unit area (8.4 by 1.4 µm), output mirror XMN3/XMN4 at L = 2 µm | 9.3 pF | 9.0 pF | 50.1° / 47.1° / 50.6°, no load or 0.1 mA, gate | 27.1, 24.0, 29.4 | met margin, noise, PSRR (28.2, 26.9, 28.5 dB), undershoot (122, 95, 152 mV; 165.7 at fast_hot before) and Iq (117.6 µA, tt), but missed two trim rows (trim bench, 4 samples, tt): 1.80 mV with the code held at 0.1 mA, 1.78 mV held at -40 C, against 1.5. The mirror at a quarter of its area doubles its current mismatch, which the trim cancels only at calibration's gm1: the untrimmed offset reached 5.4 mV, and on one sample the code found at calibration's operating point left 1.4 mV at 10 mA |

The same as attempt 6 with the mirror back at L = 4 µm, run only to find that cause, met every trim
row on the same 4 samples (at most 0.98 mV, held at 0.1 mA; untrimmed at most 1.7 mV) but kept 45.3°
at 0.1 mA and 46.1° at no load at slow_cold (gate break): 0.3° above the limit, with the gate
driver's replacement still to come, so it was not kept either.

What-ifs on the schematic, in plain ngspice decks built from the loop bench's netlist (tt or
slow_cold, 0.1 mA and no load), none kept: a 5 kOhm nulling resistor in series with Cm on attempt 4
gave 50.4° at 0.1 mA but 19 to 31° at 1, 5 and 20 mA, since Cm then no longer damps the multiplier's
local loop (design review R13); a common-gate PMOS between Cc and the diodes (gate on gnd, body on its
source) at 6 µA with a 4 µA bleed gave 44.2° at 0.1 mA, because its 67 µS put the Cc node near
5.6 MHz, beside the diode node's 6 MHz, and more buffer current breaks the Iq budget; an ideal
multiplier (kx·Cc as a capacitor from -vout into node A) on attempt 5 gave only 52.5° at 0.1 mA and
48.4° at no load at slow_cold. Node A's path bounds the split as much as the sense pole: the next
step is a faster path from node A to ea_out that keeps the mirror's area, not a faster sense node.
Attempts 4 to 6 also lower kx, which the specification sets at 10, so none of them could have
been kept as it stands; they measure what the copy ratio costs in margin and noise.

## Load step, release and no load (gate driver, attempts recorded)

Figures are from the schematic (load_step and loop benches, corner named). Before the gate driver the
0.1 to 20 mA step in 1 us undershot by 168 mV at tt and 192 mV at fast_hot, the release peaked at
1.379 V (tt) and 1.402 V (fast_hot), and at no load the fb margin was 19 to 22 deg. The amplifier pulls
the gate with 10 to 20 uA, and the pass must follow within about 55 ns. More idle bias costs noise.

**Single-ended gain stage too slow.** An NMOS common-source stage (0.5 uA PMOS load, 2 MOhm to its
replica, gain near 25) ahead of the gate pull-down gave 133 mV at tt. Its output rose only 0.13 V in
the first 50 ns, limited by the 0.5 uA load, so the pull-down arrived late, overshot, and vout rang
at 2.5 MHz after the release. Fix: a class-AB inverter, both input gates coupled from vout.

**Class-AB stage with 0.5 um inputs shifted the regulated level.** Undershoot 64 mV and release peak
1.279 V at tt, but vout rested at 1.2057 V against 1.2006 V. The stage devices sit at 1.9 V of drain
voltage against 0.55 V in their replicas, so DIBL moved the pull-down's gate 86 mV up and the
pull-up's gate 145 mV down: the pull-up idled above 1 uA, an offset calibration never sees (vbat
held on the gate), and the no-load crossover fell to 64 kHz. Fix: 2 um inputs and replicas.

**Driver strength against rest current.** With 2 um inputs and driver devices at 1/20 of the replicas
(25 nA each at rest): 131 mV and 1.344 V at tt. At 3/20 (75 nA each): 121.6 mV and 1.322 V at tt,
149.5 mV and 1.362 V at fast_hot, 99.4 mV and 1.287 V at slow_cold, vout at rest within 0.1 mV of
the driverless level at tt. Doubling the stage's output resistors to 600 kOhm for more gain drove
vout to 2.08 V at tt (876 mV overshoot), so they stay at 300 kOhm. The release peak at tt and
fast_hot is still above 1.32 V: the pull-up on the gate is the weaker half, because at 20 mA the
gate must rise about 0.5 V across 6 pF and the 11.5 pF Miller capacitor.

**Minimum pass current.** A plain 30 uA load at tt left the gate-probe margin at 40 deg, and 50 uA
was needed for 45 deg (loop bench, iload swept), beyond the Iq budget. An ideal conductance of
0.3 mS coupled from vout above 0.2 MHz beside 20 uA gave 52 deg (fb) and 49 deg (gate) at tt. The
bleeder is therefore a 20 uA NMOS from vout whose gate is also coupled to vout (1.5 pF). With the
driver in, no load reads 58.8/42.7 deg at tt, 57.0/44.7 deg at fast_hot and 56.8/39.7 deg at
slow_cold (fb/gate): the gate-probe row is still short. Iq at tt is 102.2 uA (iq bench).

**Step from 0 mA, fast edge and line step not met.** From 0 mA the 1 us step reaches 1.040 V and
1.336 V at tt. A 0 to 20 mA edge in 100 ns draws 1 nC while the pass is still turning on. A 1.6 to
3.3 V vbat step in 1 us leaves the gate behind the rail by over a volt, so vout reached 1.885 V at
20 mA and 2.320 V at no load (line bench, tt); the driver's pull-up sits on vbat but rests through
its replica, which follows vbat through a 1 MOhm coupling. Open: a gate follower on vbat edges.

**Supply rejection lost with the driver in.** PSRR at 100 kHz and 20 mA fell from 27.0 dB to
21.95 dB at tt (psrr bench). The PMOS inputs of both stages have their sources on vbat and their
gates coupled to vout, so supply ripple above the coupling corner reaches the driver's gates as
input. A 1.5 pF capacitor from the PMOS input node to vbat gave 23.6 dB at tt. The fix has two
parts. The PMOS inputs' gate resistor went from 1 MOhm to 30 kOhm, so their coupling corner is
3.5 MHz and at 100 kHz the gate follows its replica (25.7 dB at 100 kOhm, 26.36 dB at 30 kOhm, tt).
The replica then carries 2 uA in four times the width, because its 67 kOhm at 0.5 uA still let
the 1.5 pF coupling pull the gate off vbat. PSRR now reads 26.77 dB (tt), 25.71 dB (slow_cold) and
26.94 dB (fast_hot), schematic. The NMOS inputs keep 1 MOhm, being ground-referenced. The 1 us
step lost a little of the PMOS half: 121.6 to 128.8 mV of undershoot at tt.

**Release peak, attempt 1 of the second round.** With the supply fix in, the 20 to 0.1 mA release
peaked at 1.3297 V at tt (load_step bench, limit 1.32), the pull-up being the weaker half. Both
driver devices went from 6 um to 10 um (75 nA to 125 nA at rest each, equal so that their
difference stays a mismatch term): 1.3197 V at tt, the 0.1 to 20 mA undershoot 125.6 mV and the
no-load margin 47.2 deg (loop bench, tt), schematic. At fast_hot the release still peaks at
1.361 V, and the 0.1 to 20 mA undershoot is 157.5 mV, above the specification's 150 mV that the
first round met (149.5 mV): the 3.5 MHz corner of the PMOS inputs costs their share of the dip.

**Release peak and undershoot, attempt 2.** Both driver devices at 16 um (200 nA at rest each):
154.7 mV and 1.353 V at fast_hot, but the no-load margin fell to 41.4 deg and PSRR to 25.1 dB at
slow_cold (loop and psrr benches). More idle current in the driver lowers the gate's impedance at
no load and adds supply coupling. Back to 10 um.

**Undershoot at fast_hot, attempt 3.** The PMOS inputs' resistor at 60 kOhm (1.8 MHz corner) with
10 um driver devices: 153.5 mV and 1.360 V at fast_hot, PSRR 24.2 dB and no-load margin 42.7 deg
at slow_cold. The PMOS half's share of the dip and the supply rejection trade one for one through
this corner, so it stays at 30 kOhm, where PSRR holds. Open: a second-order coupling on the PMOS
inputs (rejecting 100 kHz while passing the 100 ns dip), or a common-gate NMOS input mirrored to
the pull-down, whose signal is ground-referenced.


**Release latched vout high at ss, -40 C, vbat 3.3 V.** At that crossing the 20 to 0.1 mA release
left vout at 2.44 V and the release of the 20 ns, 5 mA edge at 3.30 V (load_step, schematic). The
gate was not stuck. The driver relaxed at about 2.5 MHz: y fell to ground, the pull-up with 3.3 V
of gate drive turned the pass fully off in tens of ns, vout then fell at 0.65 V/us under the 0.1 mA
load, the stages read that as a dip, z rose to 1.5 V and the pull-down pulsed the pass to several mA.
The stage outputs also dragged their return node: z at ground pulled rn from 0.64 V to 0.40 V
through its 300 kOhm, and rn sets xn's bias through 1 MOhm, so every rise of vout later read as a
dip and the mean of vout ratcheted up. On a 1.6 V rail the pull-up has half the drive and neither
happens. Fix in two parts. z returns to its own replica (rz, 0.5 uA), which left vout relaxing between
1.1 and 1.6 V. The pull-up then got 10 kOhm in its source (1.3 mV at rest), which ends the relaxation:
the release peaks at 1.290 V at that crossing. 20 kOhm also worked there (1.297 V, with y on its own replica too) but cost the
release at tt (1.328 V). A clamp holding y above rp less one NMOS threshold did not stop it (1.62 V).
A separate replica for y as well cost 2 deg of the no-load margin at tt (44.1 deg), so y stays on rp,
whose 2 uA in 160 um was only moved 70 mV. The new row release_cold_high_rail holds this case.

**Step from 0 mA, fast edge and no-load rebound: analysis.** For a load ramp of slope S the output
capacitor alone carries the load until the pass follows, and a pass that lags by t_d leaves a dip of
S·t_d²/(2C). With 200 pF and the 1 us ramp to 20 mA (S = 20 mA/us) the 120 mV band allows t_d = 49 ns.
From 0.1 mA at fast_hot the driver already lags about 56 ns (undershoot 159 mV). From 0 mA the pass
carries only the divider's 10 uA and the bleeder's 20 uA, about 0.75 mS of gm at 85 C in weak
inversion, so the gate must first travel n·Ut·ln(100 uA/30 uA), about 47 mV, on 6 pF of gate and
11.5 pF of Cm before the pass gives even 0.1 mA: 0.8 pC more for the same driver, about 10 ns more lag,
which gives the 215 mV from 0 mA. The release to 0 mA ends at the same 30 uA, so its peak lies above
the release to 0.1 mA (1.368 against 1.351 V at fast_hot). Both rows move only with the undershoot and
release rows, whose three attempts are recorded above. For the 20 ns edge to 5 mA, S = 0.25 mA/ns,
the band allows t_d = 14 ns, and 50 pC is drawn during the edge itself: a quarter of a volt on
200 pF unless the pass has followed within the edge. The gate must move about 0.2 V on 17.5 pF
(3.5 pC) in those 14 ns, 250 uA from a driver whose stages rest at 0.5 uA and take 10 to 20 ns to
swing. We take both fast-edge rows to be out of reach for a capless 200 pF output with this pass,
unless a separate fast sink and source act on vout itself. The no-load rebound measures the
damping of the small-signal loop at no load; it tracks the gate-probe margin at no load, which sits
at 46.1 deg at tt (loop, schematic).

**Fast edge and from-zero rows, attempt 1.** The release fix above (with y on its own replica too), measured on those rows
(load_step, schematic): at fast_hot fast_edge_low 0.865 V, fast_edge_peak 1.454 V, step_from_zero_low
0.986 V, step_from_zero_peak 1.368 V, no-load rebound 0.025; at ss, -40 C, 3.3 V with the final
driver fast_edge_low 0.962 V and fast_edge_peak 1.536 V against 0.848 and 3.296 V before, rebound 0.48.
The fast-edge figures at the other corners are the edge's charge, as analysed; the rebound at
slow_cold is still the no-load loop's damping.

**No-load margin and rebound at slow_cold.** With the extracted amplifier the gate-probe margin at
no load read 44.1 deg at slow_cold (46.1 tt, 45.2 fast_hot; loop, schematic driver), and the 0 to
100 uA step in 100 ns rebounded 0.372 at slow_cold (load_step). With the driver's output devices cut
to 1 um the rebound fell to 0.012: the pull-down stage, at a gain near 8 (more at -40 C, where Ut is
smaller), drove the gate past its new level on a 26 mV dip and the pull-up had to bring it back.
The bleeder sets the rest: with 3 pF of coupling, 20 to 26 uA moved the margin from 44.9 to 47.2 deg
at slow_cold, the coupling from 1.5 to 3 pF alone 0.8 deg; the driver's output devices at 6 um 0.4 deg.
Fix: z's resistor at 200 kOhm (gain near 5), the bleeder at 24 uA with 4.4 pF of coupling. No-load
margin 49.4, 48.2 and 48.7 deg, rebound 0.15 at slow_cold (loop, load_step, schematic). At 150 kOhm
the rebound was 0.07, but the 0.1 to 20 mA undershoot at fast_hot rose from 160.5 to 170.3 mV
against 165.8 mV at 200 kOhm; both resistors at 150 kOhm took the 0 to 20 mA step's peak at slow_cold
to 1.326 V, over its limit, so y keeps 300 kOhm.

**Fast edge, attempt 2: a fast source and sink on vout.** A 200 um PMOS from vbat to vout whose gate
(200 kOhm to vbat) was pulled down by a copy of the pull-down device on z, and a 100 um NMOS sink
whose gate (200 kOhm to ground) was pulled up by a copy of the pull-up device on y, both off at rest
(25 to 50 mV of drive). At slow_cold the 20 ns edge reached 0.949 V low and 1.448 V peak against
0.955 and 1.407 V without them (load_step, schematic, z at 150 kOhm). Cause: z only starts to
move when vout has already fallen 175 mV, 20 ns into the edge, so the source arrives after the low;
then source and sink, each slow to let go through 200 kOhm, took turns and vout rang from 1.10 to
1.42 V at about 12 MHz. Removed.

**Fast edge, attempt 3: vout's edge fed onto the pass gate.** A capacitor from vout to the gate makes
a dip pull the gate down at once, with no stage in between. 5 pF: 0.962 and 1.403 V at slow_cold;
15 pF: 0.969 and 1.401 V (load_step, schematic, z at 150 kOhm), while the no-load margin rose to
76 deg. Cause: against the gate's 17.5 pF the gate takes less than half the dip, which buys 7 to
14 mV of the 250 mV the edge's charge makes. It also lowers the crossover (0.66 MHz at no load),
and the 0.1 to 20 mA step in 1 us at tt then undershot by 149.9 mV and peaked at 1.365 V on
release, against 135.7 mV and 1.324 V without it. Removed. The fast-edge
rows stay open: within 14 ns a source beside the pass must give mA from a sub-uA rest, which needs
a gain stage faster than any that idles below 1 uA here.

**The pull-up fought the start-up ramp at slow_cold.** After the pull-down stage got its own replica,
settling after en took 78 to 80 us at slow_cold against 32.4 us before (startup bench, extracted
amplifier; 32.6 us on 358c759, 78.1 us on 26bd55a). A slow ramp of vout reads through the NMOS
inputs' 1 MOhm coupling as a standing rise, y falls and the pull-up holds the gate against the
amplifier; z no longer drags rn down and so no longer weakens it. With the pull-up parked for the
whole run the figure is 35.9 us, which confirmed the cause. Fix: the park's delay resistor from 2 to
10 MOhm (37 us time constant); settling 39.1 us at slow_cold, 37.6 us at the ss, fast-passive
crossing with 6 MOhm (startup bench).

**Bench stimuli chosen for the user.** The line bench no longer steps vbat 1.7 V in 1 us, which no
battery does. It applies a 0.5 V droop and recovery with 10 us edges (a PA burst pulling the cell
through its source resistance), from the corner's rail or from 2.1 V where that would take vbat
below 1.6 V, and a charger ramp from 1.6 to 3.3 V over 1 ms and back, each at 20 mA and at no load.
The fast load edge is a prescaler or divider of about 5 mA enabled at once, 0.1 to 5 mA in 20 ns
and back, taken in an otherwise idle domain because the pass is slowest there. At tt the droop
case at 20 mA stays within 1.196 to 1.204 V. The fast edge misses at tt: 0.913 V and 1.430 V
against the 1.08 to 1.32 V band, because 5 mA for 20 ns is 50 pC, a quarter of a volt on 200 pF,
before the pass has moved.

## Ground-referenced gate driver (attempts recorded)

The driver's PMOS-input class-AB stages gave way to two common-gate detectors (an NMOS for a dip, a
PMOS for a rise) whose current above bias flows in a resistor to one replica node, and output devices
that idle at a few nA. Figures below are from the load-step, loop and psrr benches with the
extracted amplifier and the schematic driver; "what-if" runs are the load-step bench's own decks of
that commit rerun with the driver netlist changed, uncommitted. Before it: 165.7 mV of undershoot and
a 1.357 V release peak at fast_hot (load_step, ca6f025).

**First build, detectors at 1 pF and 400 kOhm, outputs at 25 nA.** 140.1 mV and 1.384 V at fast_hot
(what-if). Cause, dip: the chain lagged 30 to 50 ns; a dip must pass the common gate's nUt before its
current grows, then the fold and r1's R*C. Cause, release: a 1 us release rises at only 0.05 to
0.5 V/us until its last 200 ns, and r2 moved 34 mV until then. Fix: the fold copies twice (M = 2),
the output devices at 5 um on a replica of 0.2 nA/um (1 to 5 nA at rest), the rise detector at
Cs2 = 2 pF and 1.25 MOhm.

**Rise half over its Miller budget.** With Cs2*R2 = 2.5 us the pull-up's rest current was 33 nA, not
18 nA: r2 sat 32 mV above vrep, because the PMOS source of the rise detector copies XMB1, whose drain
sat 2.6 V high against 0.36 V on the sink XMS3 (6% by channel-length modulation, 30 nA into 1.25
MOhm). Cs2*R2*gm was 2 pF against about 1 pF for both halves. Fix: XMB1 cascoded on the
common-gate line (rest currents 7.6 and 8.1 nA at fast_hot). That cascode's bias loop (vbpd, vcn,
XMB1C) then rested at zero current in one operating point (slow_cold, load step from 0 mA: vrep
at 0 V, both detectors dead); fix: a start-up device XMSU that conducts only while XMB1's drain is
near ground.

**Relaxation at -40 C.** With the pull-up at 2 MOhm and no degeneration: 132.2 mV and 1.327 V at
fast_hot, but at slow_cold the 0.1 to 20 mA step rang near 10 MHz (rebound 1.0; r1 to 1.31 V, the
gate pulled 130 mV past its level in 40 ns), at ss, -40 C, 3.3 V vout swung between 0.68 and
2.36 V, and at tt the 5 mA edge peaked at 1.77 V (load_step, what-if). Cause: the output devices
are exponential in nUt, 26 mV at -40 C against 40 mV at 85 C, so the same r-node swing gives tens of
times the current where the lag is the same. Fix: source resistors on the output devices. 10 kOhm
on both: no relaxation, but 146.4 mV and 1.354 V at fast_hot and 133 mV at slow_cold, where r1 cannot
rise past about 1.3 V on a 1.6 V rail. 3 kOhm on both: 138.0 mV, but the 0 to 0.5 mA step in 20 ns
rebounded 0.53 at slow_cold. 6 kOhm on the pull-down: 0.02 with a 24 uA bleeder, but 0.28 once the
bleeder carried 28 uA (below); 7 kOhm 0.22, 8 kOhm 0.18 (what-ifs, slow_cold). Kept: 8 kOhm on the
pull-down (143.4 mV at fast_hot against 141.2 mV at 6 kOhm), 3 kOhm on the pull-up.

**Release peak at fast_hot, three attempts.** R2 at 2 MOhm: 1.332 V; R2 at 3 MOhm: 1.323 V; Cs2 at
3 pF with 2 MOhm: 1.315 V; the rise detector's bias doubled to 1 uA (2 MOhm): 1.323 V for 0.5 uA
more (load_step, fast_hot, what-if). Each stronger rise half stays on for Cs2/gm, 200 to 300 ns,
after a small fast release and pulls the gate far past its level: after a 0.5 mA to 0 release in
20 ns at tt the pass turned off and vout relaxed between 1.02 and 1.20 V for the rest of the run
(Cs2 3 pF), or sagged 90 mV for 2 us (2 MOhm). Kept 1.25 MOhm and 2 pF: 1.346 V at fast_hot. The
release is a slow edge: the pass must lose 20 mA over 1 us and its last decade in the last 100 ns,
where the gate must move about 0.15 V on 17.5 pF; a rate detector with a Miller budget of 1 pF
sees 0.1 to 0.3 V/us there and reaches tens of uA only at the very end. Open.

**Dip half, more gain.** M = 4 with 250 kOhm (half the R*C, 1 uA more): 140.2 mV at fast_hot, but
the 0.5 mA step in 20 ns rebounded 0.29 at slow_cold. Cs1 at 1 pF: 126.9 mV, but that step rang at
tt (rebound 0.49). Cs1 at 0.75 pF: 132.2 mV and rebound 0.246 at tt; with 9 kOhm degeneration 135.3 mV
and 0.34 at slow_cold (what-ifs). The small fast step's rebound does not fall monotonically with
these sizes, so Cs1 stays at 0.5 pF.

**No-load margin lost with the old stages' small-signal gain.** The old stages, a gain near 5 on
125 nA output devices, added about 18 uS from vout to the gate above 100 kHz; without them the gate
probe at no load read 44.5 deg at slow_cold (old driver on the same deck: 48.0 deg; fb probe 49.4
against 68.8). Raising the output devices' rest fourfold changed nothing (44.5 deg); the bleeder's
coupling at 6.6 pF gave 44.8 deg. Fix: the bleeder at 28 uA (46.6 deg at slow_cold, loop, what-if).

**The loop bench could not judge 1 mA at tt.** With output devices at a few nA the gate's dominant
pole fell near 0.1 Hz, where the sweep started; the reader stopped on -31.7 deg at 0.1 Hz. Fix: the
sweep starts at 0.01 Hz.

**The pull-up's park delay is no longer needed.** The rise detector reads the start-up ramp as a rise
and slows it, but the output devices idle at nA and it bounds only the ramp's rate; settling after
en reads 37.1 us at slow_cold, 33.0 us at tt and 29.8 us at fast_hot (startup, 89c28a6) against
39.1 us at slow_cold with the 37 us delay, which is removed.
Both output devices are parked on run_hb, so a recalibration's search holds the gate.

## Layout of the error amplifier

Each entry is from the kit's DRC or LVS as `signoff run signoff/dolma_ea.toml` reported it on the GDS
that scripts/layout_ea.py wrote.

**Via pads under the minimum area.** 0.29 um square pads broke M1.d (0.09 um2) and M2.d and M3.d
(0.144 um2) wherever a pad stood alone, as in the via stacks of the PMOS row. Fix: lone pads are
0.31 by 0.52 um; pads that join a strap or a track stay square.

**Pads on neighbouring tracks too close.** Tall pads at the track vias left 0.08 um to a pad on the
next track (M3.b). Fix: the track vias keep square pads, which the track itself carries.

**P+ too far from an n-well tie.** 28 um PMOS fingers with a tie only on the far side broke LU.a
(20 um). Fix: an ntap strip on both sides of the PMOS row.

**N-well islands too close.** The switches' well (body inm) stood 1.2 um from the main well, against
NW.b1 (1.8 um) and the ntap cells' buried layer rules NBL.c and NBL.d. Fix: 6 um between islands.

**A MIM above 5625 um2.** The 11.5 pF Miller capacitor and the 10 pF sense-bias filter were one MIM
each (MIM.g). Fix: each is two equal units in the schematic, so LVS compares like with like.

**Off-grid fingers.** NMOS fingers were split so that none exceeds 15 um (the tie strip's reach), and
40 um over three fingers is not on the 5 nm grid. Fix: the finger count rises until the finger is a
multiple of 10 nm.

**Straight resistors.** The 500 um rhigh and the 560 um rppd units would have stood as straight bars.
Fix: they are drawn by the kit's PCell with bends (segment length l, b bends), and the schematic
gives the same l and b, so the model's length, (b + 1) l plus the bends, is what is drawn.

**The multiplier fault stopped failing the phase-margin row.** With the twin gone and Cm at 11.5 pF,
the x10 copy landing on node B takes only 5 pF from the compensation, and the margins from 0.1 to
20 mA stayed above 45 deg (50.6 deg at tt, 0.1 mA; the fault run of `signoff run`). At no load the
same slip leaves 29 to 33 deg (loop bench with the patch applied, three corners), so the fault is now
judged by the no-load margin row.

**The extracted amplifier left 44.8 deg at no load, slow_cold** (phase_margin_no_load; loop bench,
iload 1e-9, on 358c759 where the benches first simulate the extracted amplifier; 44.77 deg with the
diode cascodes and the 1:42 divider; tt 46.98, fast_hot 45.97; the schematic read 45.6). Attempt 1:
Cm from 11.5 to 13 pF (two 66 um MIM units) gave 47.3 deg there and at least 48.0 deg at every
corner and load, but PSRR at 100 kHz fell by about 1 dB at every corner, to 24.46 dB at slow_cold
(limit 25; psrr bench). Cause: more compensation lowers the loop gain at 100 kHz as much as it helps
the gate break. Not kept. The row was then met by the driver's change ("No-load margin and
rebound at slow_cold" above): 48.0 deg at slow_cold in the clean-clone run of c356a27.

## Benches and simulation

**Iq read 111.6 µA.** The operating point left the latch's SR stage metastable, drawing 38 µA, and a
transient without a clock never leaves it. Fix: the static fixture clocks the latch once at 1 µs.
Iq is now 78 µA (iq bench, tt).

**Dropout by DC sweep failed to converge** at vbat = 2.435 V. Fix: a slow transient ramp of vbat
(12 mV/µs, slow against the loop).

**Operating points of the whole top failed** (NaN on every node) in the noise, psrr and dropout
benches once the adaptive tail was in, with ideal current-sink loads. A current sink also allows a
solution with vout negative. Fixes: resistor loads, `rshunt=1e12` in the simulator options (1 TΩ from
every node, far below any leakage that matters), and the static benches run dolma_core with the
controls at the rails, as the level shifters leave them. The start-up bench and the Iq bench still
run the whole top.

**Start-up bench values voided** when vdig never arrives: the settle time came from `meas ... when`,
which fails without an enable. Fix: the settle time is taken from vectors (the last sample outside
±1% after en), so every case prints its figures.

**The disabled current read 620 µA with vdig absent** (iq_off bench, tt, first version, from an
operating point with vbat already at 2.5 V). The level shifters sat with both outputs high (rst_h and
rst_hb, each trim bit and its complement, clk_h), so switches in the DAC and the amplifier conducted
both ways. Cause: the bench; the shifters power up low only on a rising vbat (their MIM capacitors set
the state). Fix: the bench ramps vbat over 20 µs as at power-up: 74.2 µA, the same as with en low. A
vbat already up when the shifters lose their state is not covered.

**The iq_off transient stopped on "timestep too small"** at 7.7 µs, node vref, during the ramp (tt,
10 ns step, 50 ns cap). Fix: the enable fixture's 20 ns step and 100 ns cap.

**PSRR at 10 MHz printed no value**: a measure at the sweep's last point fails. Fix: the sweep runs to
20 MHz; the least rejection and the 0 dB crossing are still read up to 10 MHz.

**The 0 dB crossing's row had no value at any load** (psrr bench, slow_cold, d487c96): signoff writes
no value for a row when any of its runs lacks one, and rejection stays above 0 dB at 0.1 and 20 mA,
so the 4.53 MHz crossing at 1 mA was lost. Fix: psrr_0db_mhz, the crossing in MHz or 10 where there
is none, is printed by every case; psrr_0db_hz stays as printed.

**A short's peak read 11 to 15 A** (short bench, every corner, d487c96 before its commit): the ideal
switch closes within one time step, and the charge coupled from vbat into vout through the pass and
the capacitors returns in that step; it is not the short's current. Fix: only the current 20 to 30 µs
after the short closes is read.

**A reported row at the default load ran its case twice** (noise bench, tt): a row with no `at`
takes the bench's default case alone, and one with at = {iload = 1e-2} adds a case with the same
parameters. Fix: the spot-noise and reference rows have no `at`. And `--at` of `signoff sim` combines
with every row's `at`, replacing only the parameters it names: the first tolerance sweep ran the
start-up's vdig cases too, 6 runs for 2. Fix: the sweeps pin vdig_delay and vdig_on.

**The tolerance sweep stopped on its first table** (scripts/sweeps.py on 22daa71): the
start-up bench prints vout_peak_v twice (the measure and its echo), so a case holds two values of
startup_peak. Fix: the sweeps, and the datasheet's Typ, take the worst of a case's values.

**The seeds sweep wrote no table** (make calibration-seeds, tt, beaa16b): with `--samples 16`, rows
without samples keep only the nominal case in values.csv, and the seeds' figures stand in each
sample's run.log alone. Fix: the sweep reads the sixteen run.log files.

**The seeds' log reader passed over a number it could not read** (scripts/sweeps.py, read on
635314a, not met in a run): a line such as `settle_us = 33.00.75` was skipped, and a later line of
the same name would have stood in for it. Fix: such a line fails the sweep; tests/test_sweeps.py
holds it, with the reader's known answer and the sweeps' choice of the worst value.

## Trim DAC, tail and trim bench

**A code held across temperature lost 35 to 40% of the trim.** On seed 3 at tt a code found at
27 C left +2.24 mV at 85 C, and one found at 85 C left -1.83 mV at -40 C (trim bench, first cut).
The DAC units copied ibias, which is fixed over temperature, while gm1 of the weak-inversion pair
falls as 1/T, so the DAC's input-referred step grew with T. The mismatch it cancels (mostly the
multiplier's weak-inversion mirrors) is a gm times a threshold step, which does not. Fix: the DAC
takes its reference from a replica of the input pair at a tenth of the fixed tail with vref/50
(rppd ratio) across its gates; I1 - I2 = gm_r * 20 mV. Held at the other end of -40 to 85 C the
offset is now at most 0.57 mV at tt and 0.70 mV at slow_cold over 16 seeds (trim bench).

**A wide reference diode drifted against the DAC units.** With one 3 um wide diode the unit current
over gm1 still moved -7.7% and +6.1% from 27 C to -40 C and 85 C (operating points, tt, no
mismatch), because the 0.6 um units have their own narrow-width threshold. Fix: the diode is five
unit devices; the ratio now moves -1.7% and +1.2%.

**The replica starved at slow_cold.** Its PMOS mirrors at L = 20 um needed 1.32 V of Vsg at ss,
-40 C, which left the replica pair 0.03 V across it at 1.6 V, and the DAC span fell to +-5.6 mV
(trim bench deck, slow_cold, no mismatch). Fix: W = 20 um, L = 4 um in weak inversion; the span is
now +-23 mV at all three corners without mismatch, and at least 20.6 mV over 16 seeds at slow_cold.

**The adaptive tail shifted the offset with load.** With no mismatch at code 32 the offset was
+0.53, -0.09 and -0.15 mV at 0.1, 10 and 20 mA (tt). The adaptive part, split by the pair, took
I_ad/2 out of each folded leg, so the legs and the output mirror ran at a current that followed
the load, and the mirror's error current with them. Fix: a copy of the adaptive part, capped like
XMAL, returns I_ad/2 into each folding node through matched PMOS devices, so only the pair's gm
follows the load. Same case: +0.55, +0.19 and +0.11 mV, the rest now from finite gain.

**The amplifier's gain was near 60 dB.** The output mirror XMN3/XMN4 sat at Vds = 0.19 V against
a Vdsat of 0.23 V (80 kOhm each), so the offset at the gate's 1.5 to 2 V in regulation differed
from the offset at the calibration leg's 0.84 V: the null moved by 1.1 codes (0.7 mV) between
calibration and 0.1 mA (tt, no mismatch). Fix: vbnc up to about 1.05 V (XMNC at L = 18 um), which
puts the mirror at 0.32 V. The null now moves 0.1 code from 0.1 to 20 mA. XMAL, on the same line,
went to w = 10 um to keep its cap near 12 uA.

**The half unit rounded by 0.04 code.** The 0.3 um half-width unit carries far less than half a
unit's current, and one unit on trim_b is only half a code, since a code moves one unit from B to
A. With no mismatch at tt the search ended at code 31 where 32 is nearest, with one full unit as
well. Fix: two full units on trim_b in calibration; the search ends at 32 at all three corners.

**One trim transient stopped on 'timestep too small'** at the latch edge (seed 13, tt, node vref),
and the bench failed on the missing bit. Fix: a failed latch transient is run once more with a
2 ns step, and a second failure still fails the bench.

**ngspice and temperature within one run.** `reset` restores the deck's own .temp, so a held
temperature is set with `option temp` after the last reset; the offset of seed 3 at 85 C then
agreed with a fresh run at 85 C to 0.1 uV, so the run keeps its draw.

**A held code moved the offset 1.1 mV on every seed** (offset_trimmed_held 2.22 mV at slow_cold
sample 5, 2 of 16 over 1.5 mV; trim bench, extracted amplifier; the code found at -40 C held at 85 C
moved every seed by -0.9 to -1.2 mV). The branch currents into nodes A and B of that seed, each over
gm1, moved from -40 to 85 C by: multiplier copies against the node-B sink -1.04 mV, top sources
-0.04, everything else (DAC, output mirror, pair, adaptive return, the driver at the gate) under 0.02;
with no mismatch the first term alone still moved -1.06 mV (+1.70 to +0.64 mV). So the drift was
systematic, not a mismatch term. Cause: the sense diode XMSA sat at Vds = Vgs (0.70 V at -40 C) and
its ten copies at 0.26 V under their cascode; at L = 2 um in weak inversion DIBL took 5.4% off the
copies at -40 C and 2.3% at 85 C (ratio 9.46 and 9.77 against 10). Fix: the sense diode and the
node-B sink's diode each get a cascode on the vc line at their copies' density, so each diode's drain
sits at its copies' drain voltage; the ratios read 9.997 and 10.000, and that term 0.006 and 0.031 mV.
Held code now at most 0.59, 0.72 and 0.84 mV at slow_cold, tt and fast_hot (16 seeds each, trim bench).

**The DAC span had 3% of margin on its worst seed** (trim_span_cold 20.67 mV at slow_cold sample 12,
16 seeds 20.7 to 24.4 mV; trim bench, extracted amplifier; 19.80 mV on the schematic). Cause: the
replica's offset (112 um2 a side) and its mirrors' errors are fixed in millivolts and in percent of
I1 and I2, and against 20 mV across the replica they spread the span by a sigma of 5%. Fix: the
replica's divider goes from 1:49 to 1:42 (one sevenfold rppd unit fewer), 23 mV across the replica:
the span rises 17% and each of those errors shrinks against it. Now 24.7 to 29.1 mV at slow_cold
and 25.2 to 29.6 mV at tt (16 seeds); the LSB grows with it to about 0.9 mV, and the trimmed offset
rows stay at most 0.74 mV at both corners. With the driver's no-load change merged after it, the offset held at
0.1 mA reads up to 1.37 mV at slow_cold in the run of c356a27 (review finding R27, cause not yet measured).

**The trim search's retry never ran.** With the ground-referenced driver and the supply
feed-forward in, sample 3 at fast_hot stopped on "timestep too small" 1.8 ns after the latch's clock
edge in the last bit's trial (the clean-clone run of ae1308e failed the offset rows on it). The
retry with a finer step never ran: a measure that fails deletes its vector, so the test on dec
that should start the retry stopped on an unknown vector instead. A finer step, trap integration,
gmin at 1e-10 and reltol at 1e-3 all stopped at the same instant; the latch's clock edge at 2 ns in
place of 5 ns decided (keep, 1.32 V on dec) with the same figures otherwise. Fix in benches/trim.py:
the retries test the end of the time axis, and a third run takes the 2 ns edge; dec is read only
from a transient that reached its end (trim bench, fast_hot, 4 samples: every row met).

## Level shifter and latch

**A plain cross-coupled shifter never flipped** at ss, -40 C, vbat 3.3 V, vdig 1.08 V (review finding
R8): 3.3 V on the pull-up PMOS against 1.08 V on the NMOS, with Vtn near 0.70 V there. Fix: each side
has a limiter PMOS gated by its own vdig input in series with a long-L cross-coupled pull-up. It now
flips with vdig down to 0.90 V at that crossing (0.85 V fails).

**The shifter sat midway with vdig absent**, drawing 25 to 60 µA in the plain version and 260 nA in
the first draft through a half-on output inverter. Fix: a weak, lopsided cross-coupled NMOS hold pair
makes it a full CMOS latch, and two 13.5 fF cap_cmim (node a to vbat, node b to gnd) set out = 0 at
power-up. Sizing alone set the wrong state for some ramps at tt and ss.

**A PMOS-input StrongARM decided wrongly at slow_cold with its inputs at 1.0 V**: at a 1.6 V rail the
pair has at most 0.6 V against |Vtp| of 0.73 V, so a 2 mV decision took over 1 µs and came out wrong;
an NMOS pair fails the same way at 0.3 V. Fix then: the earlier design below.

**The earlier design, a complementary double-tail latch** (until the StrongARM note that follows). An
NMOS and a PMOS preamp with starved tails each discharged or charged its own pair of drains; dynamic
inverters and series hold devices let whichever preamp moved first release one side of a regenerative
pair held low, then buffers, a NAND SR latch and the hv inverter on vdig. It was chosen because each
preamp could be sized on its own for its half of the input range. It met every latch row at the three
corners and both crossings (latch bench, schematic: 6.7 ns, 0.29 nA and 20.5 fC at tt; up to
25.0 ns, 0.73 nA and 33.5 fC over the recorded crossings). It is replaced because it departs from
the specification's StrongARM, and because its decision passes three dynamic stages (preamp,
inverter, hold) before any regeneration. Its own failures follow; the StrongARM reuses their fixes.

**The first complementary version had about 10 mV of offset σ and decisions that depended on the
last one.** Fully-on tails put the pairs in strong inversion with a preamp gain near 1, and a NOR SR
latch loaded the two latch outputs unequally. Fix: starved tails, equal output buffers and a NAND SR
latch. Over 20 seeds at three corners σ is now 2.2 to 3.8 mV and the worst offset 6.75 mV.

**A 1.1 µA crowbar in a held evaluation** came from static inverters on slowly rising preamp drains.
Fix: precharged dynamic stages. **A floating NMOS-preamp drain was bootstrapped to 4.15 V** at vbat
3.3 V through the series hold device. Fix: that hold device moved to the gnd end. **The tail
limiter's channel charge drove the PMOS tail node to -0.35 V** at each clock edge. Fix: a small switch
beside the pair, the long limiter on a static gate.

**The double-tail replaced by a StrongARM with complementary input pairs.** One clocked core (outputs
and the nodes na, nb under its NMOS precharged to vbat) is fed by both pairs at once: the NMOS pair
pulls na and nb down, the PMOS pair pushes into them against two matched clocked sinks, so that at
0.3 V, where the NMOS pair is off, na and nb still fall, the one whose PMOS conducts less the faster.
The PMOS drains are cut from na and nb once either output has fallen, so a held decision draws nothing.
Four attempts on the way, each cause then fix:

- *First cut: PMOS tail cut by the buffered outputs, sinks of 1 x 16 µm gated by the clock.* At ff,
  85 C, vbat 1.6 V the latch transient stopped on 'timestep too small' in a regeneration at 0.3 V
  inputs, with na lifted to 1.85 V, above the rail (latch bench). The kickback read 46.1 fC at
  fast_hot against 50. Causes: each sink's 16 µm² channel drew part of its charge from na as the
  clock rose; the PMOS pair sat fully inverted in reset (source and drains at vbat) and lost that
  channel when its tail was cut. Fix: the cut moved to the PMOS drains, so the pair's channel is the
  same in reset and in a held decision; smaller sinks.
- *Sinks as a small clocked switch at na over a 1 x 16 µm limiter on a static gate.* Two wrong
  decisions at fast_hot, 3.3 V (latch bench). Cause: at the clock edge na shared its charge with
  the limiter's channel and fell from 3.3 to 1.9 V in 0.3 ns, which fired the core before either pair
  had integrated; the buffers' glitches, which depended on the SR latch's state through its load,
  then decided. Fix: no large channel on na (below), and a second buffer stage between the core and
  the SR latch.
- *The same limiter next to na, its switch at gnd.* At fast_hot, 3.3 V dec stayed low on most
  evaluations, so the delay measure found no edge (latch bench): na was lifted to 4.1 V as the
  limiter's source fell and its channel formed.
  Fix: each sink is one 0.5 x 10 µm device gated by the clock, 5 µm² of channel; 2.2 µA at 1.6 V and
  8 to 12 µA at 3.3 V, 1.7 to 3.3 times the PMOS pair's share (operating points at the three
  corners). Its mismatch adds a few mV of latch offset, small beside the 0.2 V that the cal leg
  integrates on cmp for 0.4 mV of residual.
- *Two series cut devices per side, gated by ab and bb.* 'timestep too small' in a regeneration at
  slow_cold, 1.6 V and 3.3 V (latch bench). The same transient ran through with a 5 ns largest step
  or with one cut device a side, so the series pair made the step control fragile. Fix: one cut
  device a side, driven by NAND of the second-stage buffers.

**Margin: 0.5 mV is decided backwards at 0.3 V inputs at fast_hot, 3.3 V (open).** With 0.5 mV in
place of the bench's 2 mV (a trial copy of the latch bench), the four decisions at 0.3 V came out
inverted at fast_hot, 3.3 V; every other corner and crossing, and 2 mV everywhere, were right. Cause:
the Cgs of the 2 x 0.5 µm cross pull-down Xmna carries na's faster fall onto outb while both outputs
still float, against the decision, and at 0.3 V the PMOS pair has built only a few mV between na and
nb when the core turns on. Tried: 1 x 0.5 µm cross pull-downs decided 0.5 mV right at the three
corners and both crossings, and the start-up bench gave the same figures, but one trim seed at
fast_hot (sample 5) stopped twice on 'timestep too small' at the latch edge (node vref), so the
offset rows there were not measured; reverted to 2 µm. A local clock inverter for the clocked devices
made it worse (the inverted decisions came back, with 'timestep too small' at tt and slow_cold), not
kept. The row asks for 2 mV, which is met; the 0.5 mV margin stays open.

**'timestep too small' in the latch bench at tt, vbat 3.3 V** with the 1 µm cross pull-downs, which no
row asks for (signoff sim runs the crossing rows' supply at the corner named), in one regeneration.
The same deck ran through with devices resized by a few tens of percent or with another list of
saved vectors; ngspice names the bench's clock buffer's internal node, at 0 V, each time. With the
kept 2 µm devices the latch bench, the 48 trim seeds and the three start-ups ran through.

## Control logic and tools

**vlnggen built `build/.so`.** vlnggen names its library after the first `.v` argument, and it exits
0 when Verilator fails. Fix: the Makefile lints first, builds through a `.v` link and copies the
library out, so a missing library fails make.

**A missing d_cosim library does not stop ngspice**: it prints "Cannot open shared library" and runs
on with the outputs at 0. Fix: the logic test reads stderr and the log, not only the exit code.

**gm/ID table ft 40 to 60% high.** PSP's `cgg` operating-point value leaves out the overlap
capacitances. Fix: Cgg = cgg + cgsol + cgdol, which agrees with the AC gate current within 0.7%.

**The PMOS flicker exponent is 1.152, not 1**, so taking PSP's sfl as 1/f overstates the PMOS 10 Hz
noise by about 19%. Fix: the tables take noise from `.noise` runs.

## Logic flow

**The kit's DRC deck gave 15 markers on the first routed dolma_ctrl** (160 µm die, 154 cells), all
from the deck's global density rules: Activ, GatPoly, Metal1 to Metal5 and TopMetal densities over
the die, and coverage in 800 µm windows. Cause: those rules judge a whole chip after its fill; a
block of logic is filled with the chip around it and cannot hold 35% Activ on its own. Fix: the
figure reader counts the 16 rules under the deck's density switch apart (drc_density_markers,
printed for reading) and every other marker as a route violation; the router and the remaining
rules gave 0.

**Four settings changed from the stock flow, none needed.** The flow skipped CTS repair for its own
post-CTS script, drew its own track grid, lightened the routing layer adjustment to 0.3 and left
decap cells out, each for a failure of an earlier design that no longer occurs. Each was set back
to the stock setting alone, and then all four together (flow bench, tt, uncommitted tree over
1d520d4): every run met the flow rows with 0 router and DRC violations, 198.80 ns setup and
0.126 ns hold slack with all four stock. The decaps that were said to break the rules beside routed
metal gave 0 violations and cleared the GatPoly and Metal1 density markers (15 to 13). Fix: the flow
is stock.

**warn=1 flags nothing with this kit.** With warn=1 in the [spice] options no startup, load_step or
line log at fast_hot or slow_cold had a safe-operating-area line. Cause: the kit's PSP cards carry
the voltage limits but check them only with their SWSOA switch, which the kit's libraries set to 0;
with it on, the model prints at every Newton iterate (values near 1e13 V). Fix: `make op-report`
reads the terminal voltages from the settled operating points (doc/op_report.md), and what it
finds stands in signoff/pending (row soa).

**The op-report's first deck did not converge.** The operating point at 10 mA with the load
resistor in place failed ("timestep too small", at vref); the no-load point converged. Fix: the
load ramps in during an 8 us transient and the report reads its end.

## Model

Figures here are from the model bench (`signoff sim signoff/dolma.toml model`) on the schematic
blocks with the extracted amplifier, at the corner named; the model is dolma/model.py.

**The noise spectra were not plot noise1.** ngspice numbers the plots of one kind over the whole
session, so after an operating point and two AC runs the spectra of `.noise` were noise2 and the
bench read nothing. Fix: `setplot previous` right after each `.noise` (its integrated plot is the
current one).

**The whole regulator's .noise stopped with "Too many iterations without convergence".** Its input
source had no AC value. Fix: the reference source, and the gate sources of the unit fixtures, carry
`ac 1`.

**The model's loop gain read as sign-wrong at 1 Hz.** The open-loop gain's dominant pole sits near
0.3 Hz, so at 1 Hz the loop gain is already 10 to 60 deg off the real axis. Fix: the model's margin
sweep starts at 1 mHz; the test still demands a positive real loop gain at its lowest frequency.

**Operating points of the open-loop bench take dynamic gmin stepping**, about 15 s each, so eight
loads took the bench past 3 minutes a corner. Fix: six loads (0, 0.1, 1, 5, 10, 20 mA); the model
interpolates between them in log(I + 34 uA). The bench takes about 2 min 10 s a corner.

**The model's gate-break margin reads 5 to 12 deg low up to 5 mA (attempt 1).** tt, loop bench
against the model, fb break / gate break: no load 61.5 / 49.3 against 54.4 / 38.7 deg, 0.1 mA 86.8 /
58.0 against 79.5 / 51.7, 1 mA 99.3 / 81.9 against 102.3 / 70.6, 5 mA 99.1 / 102.1 against 103.9 /
89.9, 20 mA 95.6 / 110.1 against 101.7 / 111.1. Cause: the model breaks the gate loop at the pass's
gm, a return ratio, where the bench injects at the node; and its open-loop fit (output conductance,
extra gate capacitance, the driver's path) misses the transistors' gain by 3.5 to 3.7 dB rms, most of
it below 10 Hz and above 5 MHz, with the driver's two coupling corners (106 kHz and 3.5 MHz) as one
term. Attempt 2: the pass's gate overlaps, which PSP's cgg leaves out (0.51 pF each at 10 mA, tt),
join its gate and Miller capacitances: no load 39.4, 0.1 mA 52.8 deg (gate break), 0.7 and 1.1 deg
better. Still open then; the fb break agrees within 6.4 deg at every load. Explained and mended
with the block benches (below).

**PSRR at 100 kHz, 20 mA read 22.1 dB against 26.5 dB on the transistors (tt; 22.5 and 21.3 dB
against 25.4 and 26.7 at slow_cold and fast_hot).** Cause: the fitted extra gate capacitance (12.7 pF
at tt) was all to ground, so in the model the gate followed vbat by 0.94 in mid-band where the
transistors' follows by 0.97, and the pass turned twice as much ripple into current. Fix: a share of
that capacitance returns to vbat, fitted to 1 - v_g/v_bat of the open-loop supply gain at every
load (0.84, 0.74 and 0.79 at tt, slow_cold, fast_hot); fitting v_g itself gave 0.39 and 23.9 dB.
Now 26.5, 25.7 and 25.6 dB (model bench, commit 32e635f).

**First planted fault not caught: the sense bias from the unfiltered line.** XMPSA's gate on vbsd in
place of vbs moved the transistors' noise only from 27.0 to 29.0 uVrms (noise bench, tt): the line's
noise reaches node A through the sense diode and node B through its sink alike, and mostly cancels,
so no row fails. Fix: the planted fault is the sense diode drawn at a quarter of its copies' unit
(tests/faults/sense_diode_unit.patch), which the model, taking the diode for one of its units,
no longer agrees with: 2.33 dB at tt (58.3 against 44.6 uVrms) and 2.23 dB at fast_hot; at
slow_cold the regulator no longer regulates at 1 mA and the bench fails. The diode at four times
the unit (24 by 4 um) raised the no-load margin from 49.3 to 50.4 deg (loop bench, tt) and was
caught by no row.

**The driver element describes the former driver.** With the ground-referenced driver in, the
model still takes the driver as one fitted conductance g_drv behind the former driver's input
coupling (1 MOhm on a 32 um square), so that term is a fit, not the new circuit. The model bench
still agrees on noise (0.07, 0.04 and 0.12 dB at tt, slow_cold and fast_hot, model bench on
edc11af), but its open-loop fit is 4.1 to 4.3 dB rms off, against 3.5 to 3.7 dB before. Done since:
the pass bench measures the whole driver (below).

**The model was met by construction.** Every noise term but the multiplier's and the divider's
came from the .noise of the whole core opened at fb, and the loop's output conductance, extra gate
capacitance (12.7 pF at tt), driver conductance and supply share were fitted to that deck's AC, so the
0.06 dB agreement showed little; kx, the capacitor sizes, the unit counts, the driver's 1 MOhm and
its coupling, the no-load current (34 uA typed, 40 uA measured) and vref/43 were typed in. Fix: each
block has its own deck (the amplifier with vout and the gate held, the pass with the driver with both
held, one multiplier unit with its diode and bias, the input switches, the divider), each term enters
the model where it enters the circuit, and the constants are read from the netlist through
dolma/netlist.py. make model-sweeps on 92db538: 26.72 against 26.67 uVrms at tt, 23.29 against
23.19 at slow_cold, 29.23 against 29.31 at fast_hot (0.02, 0.04, 0.02 dB), every term within 0.2
uVrms of the whole regulator's share of it.

**The gate-break margin that read 5 to 12 deg low up to 5 mA, explained.** Two causes, both gone
with the block benches. The fitted 12.7 pF of extra gate capacitance was not there: the pass block
and the driver load the gate with 5.0 pF at 10 mA (their meters in the pass bench) and the wire with
0.3 pF; put back into the new model it takes 4.2, 3.6, 6.9 deg off the gate break at 0, 0.1 and 1 mA
(tt). And the old break was the return ratio of the pass's gm, the bench's is a double injection at
the gate: 0.2 to 2.8 deg lower from 0 to 20 mA in the new model. The model's gate break is now the
bench's double injection. fb and gate breaks, model (model bench, make model-sweeps on 92db538)
against the loop bench (tt, same tree): no load 51.6 / 48.0 against 51.6 / 47.2 deg, 0.1 mA 70.3 /
60.3 against 70.5 / 60.3, 1 mA 83.6 / 83.1 against 84.0 / 83.6, 5 mA 85.4 / 102.2 against 85.8 /
102.1, 20 mA 84.2 / 110.3 against 84.3 / 110.3.

**The amplifier's element transconductance read 8% high.** g_1 (1 + M)/2 from the pair's gm against
the measured short-circuit transconductance: 0.92 of it in band at tt (the folding nodes' own
conductance takes part of the pair's current) and 6 deg of lag at 3 MHz, 21 deg at 10 MHz (the
folding nodes' poles). With it, the amplifier's terms read 0.7 dB low (loads 9.02 against 9.78 uVrms).
Fix: G_m is the amplifier bench's measured table; the copies' path takes the same folding factor.

**The fb break lagged the transistors' by 22 deg at 3 MHz.** The divider's tap (16.7 kOhm) drives the
switch and the pair's gate, which the divider bench did not load. Fix: the amplifier bench measures
its fb pin's admittance, the divider bench its tap's output impedance, and beta is taken through
their division: -161 against -163 deg at 3 MHz, 0.1 mA, tt.

**A choke's current read as the amplifier's input admittance.** The first amplifier bench set fb's DC
through a 1 GH choke and its AC through 1 F, and the choke's current (5e-5 A per volt of gate at
0.01 Hz) flowed in the same source, so the input admittance, and beta with it, were wrong below 1 Hz
(the fb break at +48 deg at 0.01 Hz). Fix: a 0 V meter on the amplifier's fb pin.

**The pass bench's gate servo did not converge at slow_cold and fast_hot.** A behavioural source set
the gate at 1e6 V/A from the vout source's current (tt converged; slow_cold stopped on "timestep too
small", fast_hot gave 300 V on the gate). At tt it also passed vbat's AC through its choke into the
gate, and the driver's supply current came out as noise (the model's PSRR jagged by 15 dB between
neighbouring points). Fix: the gate is a plain source; one DC sweep of it finds each load's voltage
(`meas ... when i(vhold)=I`). The amplifier bench's gate is a source at that voltage too, and fb is
moved by two Newton steps on g_1 until the amplifier puts under 1 nA into it.

**The amplifier's output conductance is negative at 10 and 20 mA.** The load sense feeds the
adaptive tail, and the return of its current does not quite cancel it, so with vout held the gate
sees -4.7e-8 S at 10 mA (tt) against +2.7e-8 S at 0.1 mA; the open loop then has a right-half-plane
pole and the fb break starts at 180 deg. Not a fault: the closed loop is stable, and the model's
margins are read by dolma/loop.py over both breaks (Nyquist), as the loop bench's are. Taken first as
part of the output admittance, this path put the gate break's low-frequency gain 1.7 dB (tt) and
6.2 dB (slow_cold) above the transistors', because the double injection at the gate opens it (the
load sense hangs on the gate, the output on ea_out). Fix: the amplifier bench holds its output and
the gate on separate sources and reads the path as its own term, Y_n v_g at node e: 98.6 against 98.6
dB at 1 Hz, tt.

**The planted sense-diode slip first moved the model 4 dB past the transistors.** With the diode
at a quarter of its copies' unit (tests/faults/sense_diode_unit.patch), the node-A imbalance sets a
36 mV input offset and the pair runs at 5.4 against 11.8 uA, but the model took the folding factor
over g_1 (1 + M)/2 with g_1 the A side's gm alone, 23% above the pair's slope; with it the
multiplier's three terms read 1.63 times the transistors' and the total 73.5 against 47.4 uVrms
(3.8 dB, tt). The amplifier bench's fb, nulled by Newton steps on g_1, also stopped 56 to 247 nA off
null at 0 mA. Fix: the pair's differential slope g_a g_b/(g_a + g_b) in both: 58.0 against 47.4
uVrms (1.76 dB, tt, patched copy of 92db538 run on its own decks). What remains is the regulator's own
state with the slip: it sits at 1.164 V at 10 mA where the model's blocks hold 1.2 V, and its
mirrors, sink and driver terms move apart (driver 2.17 against 0.31 uVrms; the cause not traced). At slow_cold the slipped
regulator reads 5840 uVrms at 10 mA (near the edge of regulation; the regulation row fails there).

**The model's planted fault moved inside the trim range.** The sense-diode slip above puts 6 uA
beyond the trim range: the regulation row caught it, and the model bench stopped under it at
slow_cold, so it showed nothing of the model. A first replacement, the sense bias XMPSA at 0.5 by
1.6 um (its W/L at a hundredth of the area), gave 38.6 uVrms at slow_cold, 10 mA, but the start-up
at tt found trim code 0 (2 with vdig late): its offset sits at the edge of the trim range. Not kept.
Fix: the sense diode and its ten copies all at 6 by 1 um (tests/faults/multiplier_unit_area.patch).
The array stays one unit, so the copy ratio and the trim hold (offset before trim at most 8.8 mV
over 16 seeds at slow_cold, every trim row met), and the multiplier's flicker power grows fourfold:
39.9, 35.3 and 42.9 uVrms at tt, slow_cold and fast_hot from the noise bench, 39.9, 35.6 and 42.6
from the model bench, which runs at every corner (patched copy of 25a386e). The datasheet's noise
row, at most 32 uVrms at 10 mA, catches it at every corner.

## Controller and recalibration

**The first recalibration would have taken vout to 0.** The first calibration clamps the gate to
vbat and discharges vout, and one run line drove the amplifier, the pass and the driver together,
so a search on request had to do the same. Fix: pass_en is a line of its own to dolma_pass and
dolma_drv (with its own level shifter and the vdig detector's gate), and a recalibration drops run
alone. The amplifier's regulating cascodes already cut ea_out off in calibration, so the gate holds
its charge with no switch in the loop (recal bench: 1.194 to 1.237 V at the three corners).

**The testbench's unknown-output check failed on known outputs.** Icarus 13 evaluated
`!$isunknown({...})` passed straight into an automatic task as false with every bit 0 or 1 (16,588
false failures). Fix: the outputs are put in a vector first and compared with `^outputs !== 1'bx`.

**The load-step bench stopped on its new wave line.** It wrote v(xcore.gate), but the fixture ties
the core's gate port to the top net gate, so there is no such vector and ngspice voided the run.
Fix: v(gate). Found by `make plots` before a whole run.

**The model's planted fault was not caught by its own row in a whole run.** With the sense diode at
a quarter of its copies' unit, the model bench printed 2.33 and 2.23 dB at tt and fast_hot, but at
slow_cold its open-loop deck no longer found the regulating point and the bench stopped, and an
error at one corner is no catch (clean-clone run of 9297b84). Cause: the slip's 6 uA of imbalance
at node A is an offset beyond the trim's range. Fix: the regulation row catches it at every corner
(20.2, 12.1 and 26.4 mV against 12); the model's 2.2 to 2.3 dB miss is recorded in the patch.

## Layout script

**A planted fault's layout build failed in a whole run** (clean-clone run of 80d8646): the two faults
that redraw the amplifier (`make -B layout`) ran side by side, and the kit's PCell library, which
writes and then removes fixed file names in the temporary folder as it loads, removed the other
run's file (FileNotFoundError on /tmp/ntap1_code_pre.py). Fix: scripts/layout_ea.py gives each run
its own temporary folder before it loads the library; two layouts drawn at once then gave the same
GDS.

**A run after a change to the controller failed on its planted fault** (clean-clone run of 2997072):
the logic fault's patch no longer applied, because its context held a line that the change had
removed. Fix: scripts/make_fault_patch.sh is run again after any change to a file that a fault
patches; the patches were written anew.

## Drawn pass, driver and DAC

**The divider sensed vout across the pass's straps.** The divider tapped vout off the pass array's
bottom drain bus. At 20 mA the first extraction read the divider's R2:R1 as 5.045 (0.9% off 5.0)
and vout/fb as 1.1982, because the load current's drop in the vout straps lay between the tap and
the vout port (pass_ron bench, tt). Fix: a Kelvin sense. The vout TopMetal2 trunk runs on below the
array to a via stack of its own, where the port's label is, and a Metal4 line carrying only the
divider's current runs from there to R1 (R2:R1 4.99, vout/fb 1.2004 at tt, extracted).

**The pass's straps first added 0.59 Ohm.** One via stack per micrometre of bus left 5.006 Ohm from
vbat to vout at 20 mA with the gate at ground, against 4.412 Ohm on the schematic (pass_ron bench,
tt). Fix: Via2 to Via4 as four-row arrays at 0.5 um and two rows of TopVia1; the straps then add
0.38 Ohm (4.795 Ohm).

**The first drawing of dolma_pass failed DRC.** The TopVia2 centres were off the 5 nm grid, the
TopVia1 at the ends of the buses lay 0.29 um inside TopMetal1 (TV1.d, 0.42 um), and the sense
device's drain column had Via1 with no Metal2 over it (M2.c1). Fix: every shape and via centre
snapped to 5 nm, the TopVia1 rows started 0.7 um in from the strip ends, and that column given its
Metal2.

**The extracted blocks doubled the time of every transient.** Magic extracts the pass as 150
separate fingers, each on its own nodes of the straps' resistor mesh (1809 resistors), the driver as
89 MOS and the DAC with its 42 dummies. One trim run (one mismatch sample, tt) took 185 s with these
extractions against about 80 s on the schematics, which would have put CI past 30 minutes. Fix:
scripts/reduce_pex.py merges alike fingers on one net into the schematic's device (the kit draws a
device's mismatch from its whole area, as the fingers' sum would have it); with the pass's strap
meshes as one resistance a side (0.177 Ohm on vbat, 0.180 Ohm on vout) the same trim run took 98 s,
and the dropout at slow_cold read 177.13 mV against 177.25 mV on Magic's full extraction (signoff
sim, tree over 403b3c1). The DAC stays as Magic extracts it: it cost no time that the iq bench
showed.

**The trim bench's operating points failed to converge with the drawn blocks.** With the pass and
the driver extracted, the trim bench's operating points in regulation (the offset before the
search, after it, at 20 mA and at the other temperature end) stopped on "timestep too small" at
vref on 5 of 16 mismatch seeds at tt (signoff run on the tree over 403b3c1; none at slow_cold or
fast_hot), so the locked offset rows could not be measured. On one such seed, the operating point
converged once the pass's straps were lumped at the ports, or once the load sense and S2 sat on the
port nodes, and another aid (a pivot threshold of 1e-2, node sets on vout, the gate and the driver's
replica nodes) rescued it; but every such change moves which later seeds fail, because each change
of the netlist moves the mismatch draws of the devices after it. The search of 16 seeds at tt kept
2 to 5 failures with the driver extracted or with its schematic split into the drawn units, and
none with the driver's schematic of one device each (16 of 16 with the aids, two of them needing
them). Fix, partial: benches/trim.py runs a sample whose deck printed no figure of an operating
point again with a pivot threshold of 1e-2, then also with node sets (the same netlist and seed:
only ngspice's path to the operating point changes), the regulator simulates the pass with its
nets lumped and the driver from its schematic, and the drawn driver keeps one device each in its
schematic (its script splits them into units). The straps and the driver's extraction stand in
signoff/pending (pass_straps, drv_extracted).

**The drawn driver took the undershoot past its limit: long shared tracks on its high-impedance
nodes.** The first drawing of dolma_drv put r1 and d1 on Metal3 tracks of one shared channel that
spanned the block, 0.4 um from their neighbours: 57 fF of wiring on r1 and 45 fF on d1, and the
undershoot at fast_hot (load_step bench, pass and amplifier extracted) rose from 134.7 mV with the
driver as a schematic to 157.6 mV, past the 150 mV limit. With the driver as a schematic and one
capacitor added, 57 fF on r1 added 15.8 mV and 45 fF on d1 6.6 mV; 33 fF on pu with 42 fF on r2 and
on s2 added nothing to the undershoot and 11 mV to the release peak. Cause: XMPD sat at the centre of
the 48-unit replica row, far from the sinks, the fold mirror and R1. Fix: the sinks, park switches
and XMCN stand in an NMOS island over the channel centred on XMPD and XMPS, the fold mirror in its
own n-well beside it, R1 and R2 over the island with their ends dropped onto XPK1 and XPK2, the
sensitive tracks short and 1.8 um apart, and Cs1 and Cs2 with s1 and s2 on the top plate (their
bottom plate's capacitance to the substrate then sits on vout). r1 then carries 9.6 fF and d1
6.7 fF, and the undershoot at fast_hot reads 139.0 mV.

**A vout track beside a bias line.** In the redrawn driver, vout's track lay beside vcn's along
about 120 um: 12.8 fF from vout onto XMCN's gate, and 143.1 mV of undershoot at fast_hot instead of
139.0 mV, because a dip pulls the common-gate device's gate down with it. Fix: the script never
places vout's track beside a bias line's (vcn, vbpd, ibias, b1c) along the same stretch, and joins
the bottom plates of Cs1 and Cs2 on Metal5 so that vout no longer crosses the channel's middle.

**The driver's rest current at the gate holds a tenth of an LSB only without mismatch.** The drawn
driver's net current at the gate at rest reads 0.18, 0.005 and 0.61 nA at tt, slow_cold and
fast_hot (drv_idle bench, extracted; the row's limit, 8 nA, is a tenth of the 0.78 mV LSB on the
amplifier's 102 uS), but over 16 mismatch seeds its magnitude reaches 12.5, 31.5 and 7.0 nA (the
redrawn driver, the row run with 16 samples a corner from a copy of signoff/dolma_drv.toml; 19.4,
71.6 and 8.7 nA on the first drawing, other draws): 0.24 mV at the input at slow_cold (134 uS),
which the calibration never sees, because the parks hold both outputs off while it runs. Cause: r1 and r2
rest at vrep plus R (0.6 and 1.5 MOhm) times the difference of two 0.5 to 1 uA currents from separate
1 x 4 um NMOS and 2 x 4 um PMOS units, and a few percent of their mismatch moves r2 by tens of mV,
which the output devices turn into a factor of ten or more in their nA current. The common-centroid
drawing removes gradients only. The regulator's own offset rows, which run with these seeds and
the driver in place, are met (offset with the code held, 16 seeds a corner). Not yet fixed: larger
cancelling units load r1 and r2, whose capacitance sets the undershoot (above); it stands in
signoff/pending as drv_idle_mismatch.
