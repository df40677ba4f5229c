* regulation: static load and line regulation from operating points, code 100000 and no mismatch;
* vout at no load, 10 and 20 mA on the corner's rail, and at 10 mA and no load on 1.6 and 3.3 V
.include $ROOT/spice/dolma.spice
.param vline={vdd} rload=120
.param vref_v=1.0 ibias_a=2.5u

* supplies, reference and bias
Vbat vbat 0 {vline}
Vdig vdig 0 {vdig}
Vrefs vrefs 0 {vref_v}
Rref vrefs vref 1k
Ibias vbat ibias {ibias_a}
Rbias vbat ibias 20meg

* load: 1.2 GOhm is no load (1 nA), 120 Ohm 10 mA, 60 Ohm 20 mA
Rload vout 0 {rload}
XCORE vbat vdig 0 vref ibias vout vbat 0 vbat 0 0 vbat 0
+ vbat 0 0 0 0 0 0 vbat vbat vbat vbat vbat dec gate gate fb fb dolma_core
.nodeset v(vout)=1.2

.control
set num_threads=1
* op1 to op3: load on the corner's rail
alterparam rload=1.2e9
reset
op
alterparam rload=120
reset
op
alterparam rload=60
reset
op
* op4 to op7: 10 mA and no load at both ends of the battery range
alterparam rload=120
alterparam vline=1.6
reset
op
alterparam vline=3.3
reset
op
alterparam rload=1.2e9
alterparam vline=1.6
reset
op
alterparam vline=3.3
reset
op
let vout_10ma_v = op2.v(vout)
* load regulation: vout falls this much from no load to 20 mA
let load_reg_mv = 1000*(op1.v(vout) - op3.v(vout))
* line regulation: vout rises this much from 1.6 to 3.3 V
let line_reg_mv = 1000*(op5.v(vout) - op4.v(vout))
let line_reg_noload_mv = 1000*(op7.v(vout) - op6.v(vout))
echo "vout_10ma_v = $&vout_10ma_v"
echo "load_reg_mv = $&load_reg_mv"
echo "line_reg_mv = $&line_reg_mv"
echo "line_reg_noload_mv = $&line_reg_noload_mv"
.endc
.end
