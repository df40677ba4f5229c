# Design failures

Each entry is a failure met while building DOLMA: what failed, its cause, and the fix. Figures are
from the schematic at the typical corner unless the entry says otherwise; the run is named.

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

## Load step (undershoot row, attempts recorded)

The 0.1 to 20 mA step in 1 µs gives 168.5 mV of undershoot at tt (load_step bench), against a
limit of 150 mV. The droop forms in the first 130 ns, while the load is still under 3 mA: the pass,
in weak inversion at 0.1 mA, needs about 0.1 V more gate drive, and the amplifier's pull-down at
that moment is about 10 µA (5 µA from the input pair at 10 µA of tail, 6 µA from the multiplier).
From a 1 mA start the same step gives 83 mV.

1. Pass width 4 mm to 3 mm (less gate capacitance): 167 mV to 168.5 mV. The gate's capacitance
   does not set the droop; the amplifier's current does.
2. An unbiased PMOS sense diode on a second 2 pF capacitor from vout, copied 50 times into node A,
   as an edge-triggered pull-down with no idle current: no change. Idle, the diode sits near vbat
   and needs about 0.4 V of droop before it conducts; biased to remove that dead zone, its copied
   shot noise exceeds the input pair's by a factor of about 30.
3. Input pair at gm/ID 11 with a 20 µA fixed tail: see above; the operating point of the load-step
   bench also failed to converge with it.

The row stays pending with its figure. What remains: a class-AB input stage or a slew booster keyed
to the input error, whose idle current and noise are zero.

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
an NMOS pair fails the same way at 0.3 V. Fix: a complementary double-tail latch, an NMOS and a PMOS
preamp with starved tails, whichever moves first releasing the regenerative pair. This departs from
the specification's StrongARM.

**The first complementary version had about 10 mV of offset σ and decisions that depended on the
last one.** Fully-on tails put the pairs in strong inversion with a preamp gain near 1, and a NOR SR
latch loaded the two latch outputs unequally. Fix: starved tails, equal output buffers and a NAND SR
latch. Over 20 seeds at three corners σ is now 2.2 to 3.8 mV and the worst offset 6.75 mV.

**A 1.1 µA crowbar in a held evaluation** came from static inverters on slowly rising preamp drains.
Fix: precharged dynamic stages. **A floating NMOS-preamp drain was bootstrapped to 4.15 V** at vbat
3.3 V through the series hold device. Fix: that hold device moved to the gnd end. **The tail
limiter's channel charge drove the PMOS tail node to -0.35 V** at each clock edge. Fix: a small switch
beside the pair, the long limiter on a static gate.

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
