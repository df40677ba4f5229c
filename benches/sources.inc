* bench supplies, reference and bias; vbat is vdd plus a swept part (dropout) with its AC (psrr)
Vbat0 vb0 0 {vdd}
Vbat vbat vb0 dc 0 ac {vbat_ac} pwl(0 0 5u 0 125u {-vbat_sweep})
Vdig vdig 0 {vdig}
Vrefs vrefs 0 dc 1.0 ac {vref_ac}
Rref vrefs vref 1k
Ibias vbat ibias 2.5u
Rbias vbat ibias 20meg
