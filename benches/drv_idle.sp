* drv_idle: the gate driver's rest currents, vout held at 1.2 V on the 200 pF array, the pass gate held at its 10 mA voltage
*
* The driver's net current at the gate is an error current that the amplifier must supply, so it
* shows as an input offset that calibration never sees: I / Gm. Gm, fb to the amplifier's output
* current with the gate held, read 102 uS at fast_hot, 115 uS at tt and 134 uS at slow_cold at no
* load (155 to 195 uS at 10 mA; a DC sweep of fb on the regulator, amplifier extracted, the other
* blocks schematic). The trim LSB is twice the half-span over 63 steps, at least 0.78 mV (the
* smallest half-span recorded, 24.7 mV at slow_cold over 16 seeds). A tenth of an LSB on 102 uS is
* 8.0 nA, the row's limit.
*
* The pass gate's voltage for 10 mA comes from the regulation bench's second operating point
* (v(gate) of op2, 120 Ohm load, code 100000, amplifier extracted, other blocks schematic): 1.5945 V
* at tt (2.5 V), 0.5791 V at slow_cold (1.6 V), 2.5079 V at fast_hot (3.3 V). Held as vbat minus
* that corner's source-gate voltage; the corners are told apart by their rail.

.param vsg_reg={vdd < 2 ? 1.0209 : (vdd > 3 ? 0.7921 : 0.9055)}
.param ibias_a=2.5u

* supplies and bias: the bias line's diode as in dolma_ea (XMNB)
Vbat vbat 0 {vdd}
Ibias vbat ibias {ibias_a}
Rbias vbat ibias 20meg
XMNB ibias ibias 0 0 sg13_hv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XWB ibias 0 cparasitic c=0.1p

* run = 1 after a released park: run_hb falls at 2 us, as the level shifter drives it
Vrun runs 0 pwl(0 0 2u 0 2.1u {vdd})
Rrun runs run_h 1k
Vrunb runbs 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
Rrunb runbs run_hb 1k

* vout: the output array, 20 units of 10 pF, its wire and a 10 Ohm source at 1.2 V
Vout vouts 0 1.2
Rout vouts vout 10
XC00 vout 0 cap_cmim w=81.65u l=81.65u
XC01 vout 0 cap_cmim w=81.65u l=81.65u
XC02 vout 0 cap_cmim w=81.65u l=81.65u
XC03 vout 0 cap_cmim w=81.65u l=81.65u
XC04 vout 0 cap_cmim w=81.65u l=81.65u
XC05 vout 0 cap_cmim w=81.65u l=81.65u
XC06 vout 0 cap_cmim w=81.65u l=81.65u
XC07 vout 0 cap_cmim w=81.65u l=81.65u
XC08 vout 0 cap_cmim w=81.65u l=81.65u
XC09 vout 0 cap_cmim w=81.65u l=81.65u
XC10 vout 0 cap_cmim w=81.65u l=81.65u
XC11 vout 0 cap_cmim w=81.65u l=81.65u
XC12 vout 0 cap_cmim w=81.65u l=81.65u
XC13 vout 0 cap_cmim w=81.65u l=81.65u
XC14 vout 0 cap_cmim w=81.65u l=81.65u
XC15 vout 0 cap_cmim w=81.65u l=81.65u
XC16 vout 0 cap_cmim w=81.65u l=81.65u
XC17 vout 0 cap_cmim w=81.65u l=81.65u
XC18 vout 0 cap_cmim w=81.65u l=81.65u
XC19 vout 0 cap_cmim w=81.65u l=81.65u
XW1 vout 0 cparasitic c=1p

* gate: the pass gate's wire and a 1 kOhm source at the regulating voltage
Vgate gates 0 {vdd - vsg_reg}
Rgate gates gate 1k
XW2 gate 0 cparasitic c=0.3p

XDRV vbat 0 vout gate ibias run_h run_hb dolma_drv

* the degeneration resistors' twins carry 1 uA, for their value at the corner
Itd 0 td 1u
XTD td 0 0 rppd w=1u l=14.87u b=1
Its 0 ts 1u
XTS ts 0 0 rppd w=1u l=5.12u b=1

.control
set num_threads=1
tran 0.2u 400u
* rest: the last 50 us, after the park's release (about 40 us for vrep to reach its rest)
meas tran gate_a avg i(Vgate) from=350u to=400u
meas tran dgd_v avg v(xdrv.dgd) from=350u to=400u
meas tran dgs_v avg v(xdrv.dgs) from=350u to=400u
meas tran early_a avg i(Vgate) from=250u to=300u
meas tran rdd avg v(td) from=350u to=400u
meas tran rds avg v(ts) from=350u to=400u
meas tran vrep_v avg v(xdrv.vrep) from=350u to=400u
* the driver draws -i(Vgate) from the gate node; XMPD's current through XRDD, XMPS's through XRDS.
* XMPU copies XMPS 1:1 and has no resistor of its own, so the difference is XMPD against the
* pull-up's set current; the net gate current adds the XMPUD:XMPU mirror's error and the drains' leakage.
let drv_idle_gate_na = -1e9*gate_a
let drv_idle_gate_abs_na = abs(drv_idle_gate_na)
let drv_idle_pd_na = 1e9*dgd_v/(rdd/1u)
let drv_idle_ps_na = 1e9*dgs_v/(rds/1u)
let drv_idle_diff_na = drv_idle_pd_na - drv_idle_ps_na
let drv_idle_drift_na = 1e9*(early_a - gate_a)
echo "drv_idle_gate_na = $&drv_idle_gate_na"
echo "drv_idle_gate_abs_na = $&drv_idle_gate_abs_na"
echo "drv_idle_pd_na = $&drv_idle_pd_na"
echo "drv_idle_ps_na = $&drv_idle_ps_na"
echo "drv_idle_diff_na = $&drv_idle_diff_na"
echo "drv_idle_drift_na = $&drv_idle_drift_na"
echo "drv_vrep_v = $&vrep_v"
.endc
.end
