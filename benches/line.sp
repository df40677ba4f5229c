* line: vbat stepped 1.6 to 3.3 V and back, 1 us edges, at {iload}; the corner's own vdd is not used
.include $ROOT/spice/dolma.spice
.param iload=20m vbat_ac=0 vref_ac=0 vbat_sweep=0 vlow=1.6 vhigh=3.3 tedge=1u
.include $ROOT/benches/sources.inc
* the battery step rides on the bench rail: vbat = vlow until 10 us, vhigh from 11 to 30 us, vlow again from 31 us
Vline vline vbat pwl(0 {vlow-vdd} 10u {vlow-vdd} {10u+tedge} {vhigh-vdd} 30u {vhigh-vdd} {30u+tedge} {vlow-vdd})
Rload vout 0 {1.2/iload}
XCORE vline vdig 0 vref ibias vout vline 0 0 vline 0
+ vline 0 0 0 0 0 0 vline vline vline vline vline dec gate gate fb fb dolma_core
.nodeset v(vout)=1.2
.control
set num_threads=1
tran 5n 50u 0 20n
meas tran v_settled avg v(vout) from=6u to=10u
meas tran vout_min_v min v(vout) from=6u to=50u
meas tran vout_max_v max v(vout) from=6u to=50u
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
