dolma_lvlsh bench: delays, static current, unpowered state
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* switching shifter, driven by a standard cell on vdig
vb vbat 0 {vdd}
vd vdig 0 {vdig}
vdd_drv vdig_drv 0 {vdig}
vlogic a 0 pwl(0 0 20n 0 22n {vdig} 220n {vdig} 222n 0)
xdrv in a vdig_drv 0 sg13g2_buf_1
xdut vbat vdig 0 in out outb dolma_lvlsh

* DAC switch gate plus wire
cout out 0 70f
coutb outb 0 70f

* unpowered shifter: vdig absent while vbat ramps
vbu vbat_u 0 pwl(0 0 100u {vdd})
vdu vdig_u 0 0
xdrv_u in_u 0 vdig_u 0 sg13g2_buf_1
xdut_u vbat_u vdig_u 0 in_u out_u outb_u dolma_lvlsh
cout_u out_u 0 70f
coutb_u outb_u 0 70f

.control
set num_threads=1
save v(vbat) v(vdig) v(in) v(out) v(outb) v(out_u) v(outb_u) i(vb) i(vd) i(vbu)
tran 0.1n 120u 0 20n
let vbat_half = v(vbat)[0]/2
let vdig_half = v(vdig)[0]/2
set vbat_half = "$&vbat_half"
set vdig_half = "$&vdig_half"

meas tran t_out_rise trig v(in) val=$vdig_half rise=1 targ v(out) val=$vbat_half rise=1
meas tran t_outb_fall trig v(in) val=$vdig_half rise=1 targ v(outb) val=$vbat_half fall=1
meas tran t_out_fall trig v(in) val=$vdig_half fall=1 targ v(out) val=$vbat_half fall=1
meas tran t_outb_rise trig v(in) val=$vdig_half fall=1 targ v(outb) val=$vbat_half rise=1
let lvlsh_rise_ns = 1e9*max(t_out_rise, t_outb_fall)
let lvlsh_fall_ns = 1e9*max(t_out_fall, t_outb_rise)

* supply current of the cell, input high and input low
meas tran i_bat_hi avg i(vb) from=150n to=210n
meas tran i_dig_hi avg i(vd) from=150n to=210n
meas tran i_bat_lo avg i(vb) from=2u to=3u
meas tran i_dig_lo avg i(vd) from=2u to=3u
let lvlsh_static_na = 1e9*max(abs(i_bat_hi)+abs(i_dig_hi), abs(i_bat_lo)+abs(i_dig_lo))

* settled after the ramp with vdig absent
meas tran out_u_v avg v(out_u) from=110u to=120u
let lvlsh_unpowered_out_v = abs(out_u_v)
meas tran outb_u_v avg v(outb_u) from=110u to=120u
let lvlsh_unpowered_outb_drop_v = abs(v(vbat)[0] - outb_u_v)
meas tran i_bat_u avg i(vbu) from=110u to=120u
let lvlsh_unpowered_na = 1e9*abs(i_bat_u)

print lvlsh_rise_ns lvlsh_fall_ns lvlsh_static_na
print lvlsh_unpowered_out_v lvlsh_unpowered_outb_drop_v lvlsh_unpowered_na
.endc
.end
