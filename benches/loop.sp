* loop: loop gain at {iload}, 200 pF and {cext} added at vout; Middlebrook double injection at fb and at the pass gate
* The fb loop is the outer one; the gate probe also opens the multiplier's and Cm's local loops.
.include $ROOT/spice/dolma.spice
.param iload=10m vbat_ac=0 vref_ac=0 vbat_sweep=0 cext=0
.include $ROOT/benches/sources.inc
Rload vout 0 {1.2/iload}
Cext vout 0 {cext}
* capacitance the user adds at vout beside the 200 pF on chip (0 unless `make cload-sweep` sets it)
.nodeset v(vout)=1.2
XCORE vbat vdig 0 vref ibias vout vbat 0 vbat 0 0 vbat 0
+ vbat 0 0 0 0 0 0 vbat vbat vbat vbat vbat dec ea_out gate fb_div fb_ea dolma_core
* regulation, code 100000, no reset, latch clock low

* probes: Vf/If at fb, Vg/Ig at the gate; each run drives one of the four
Vf fb_ea fb_div dc 0 ac 0
If 0 fb_ea dc 0 ac 0
Vg gate ea_out dc 0 ac 0
Ig 0 gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vf acmag=1
ac dec 30 0.01 1g
let tv_f = -v(fb_div)/v(fb_ea)
alter vf acmag=0
alter if acmag=1
ac dec 30 0.01 1g
let ti_f = i(vf)/(1 - i(vf))
alter if acmag=0
alter vg acmag=1
ac dec 30 0.01 1g
let tv_g = -v(ea_out)/v(gate)
alter vg acmag=0
alter ig acmag=1
ac dec 30 0.01 1g
let ti_g = i(vg)/(1 - i(vg))
let t_f = (ac1.tv_f*ac2.ti_f - 1)/(ac1.tv_f + ac2.ti_f + 2)
let t_g = (ac3.tv_g*ac4.ti_g - 1)/(ac3.tv_g + ac4.ti_g + 2)
let db_f = db(t_f)
let ph_f = 180/pi*cph(t_f)
let db_g = db(t_g)
let ph_g = 180/pi*cph(t_g)
wrdata loop_gain.txt db_f ph_f db_g ph_g
.endc
.end
