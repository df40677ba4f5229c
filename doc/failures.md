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

**Output noise 71 µVrms.** The same cut's `.noise` run (10 mA) put the two sense diodes at 42 µV each
and their PMOS bias sources at 28 µV each: every noise current at a sense node is copied ten times
into a folding node. Fix: the sense bias comes from its own strong-inversion line, shared by the A and
B multipliers so that its noise cancels; the sense current was halved to 1 µA and Cc cut to 0.5 pF.
The noise bench now reads 37.8 µVrms (noise bench, tt).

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
