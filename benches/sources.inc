* bench supplies, reference and bias; vbat is vdd plus a swept part (dropout) with its AC (psrr)
* vref_v and ibias_a are the nominal reference and bias; `make tolerances` takes them off nominal
.param vref_v=1.0 ibias_a=2.5u
Vbat0 vb0 0 {vdd}
Vbat vbat vb0 dc 0 ac {vbat_ac} pwl(0 0 5u 0 125u {-vbat_sweep})
Vdig vdig 0 {vdig}
Vrefs vrefs 0 dc {vref_v} ac {vref_ac}
Rref vrefs vref 1k
Ibias vbat ibias {ibias_a}
Rbias vbat ibias 20meg
