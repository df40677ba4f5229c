* regulation fixture on dolma_core: bench supplies, reference and bias; the controls sit at the
* rails as the level shifters leave them (run = 1, code 100000, no reset, latch clock low)
Vbat0 vb0 0 {vdd}
Vbat vbat vb0 dc 0 ac {vbat_ac} pwl(0 0 5u 0 125u {-vbat_sweep})
* Vbat: the swept part of the supply (dropout) and its AC (psrr)
Vdig vdig 0 {vdig}
Vrefs vrefs 0 dc 1.0 ac {vref_ac}
Rref vrefs vref 1k
Ibias vbat ibias 2.5u
Rbias vbat ibias 20meg
XCORE vbat vdig 0 vref ibias vout vbat 0 0 vbat 0
+ vbat 0 0 0 0 0 0 vbat vbat vbat vbat vbat dec gate gate fb fb dolma_core
.nodeset v(vout)=1.2
