* dropout: vbat ramped from the corner's supply down to 1.0 V at 20 mA (under 20 mV/us, slow against the loop);
* dropout is vbat - vout where vout has fallen 1% below its regulated value
.include $ROOT/spice/dolma.spice
.param vbat_ac=0 vref_ac=0 vbat_sweep={vdd-1.0}
.include $ROOT/benches/core.inc
Rload vout 0 59.4
* 20 mA at the dropout point (1% below 1.2 V)
.control
set num_threads=1
tran 20n 125u 0 100n
meas tran vreg avg v(vout) from=3u to=5u
let target = 0.99*vreg
meas tran vbat_drop find v(vbat) when v(vout)=$&target fall=1
let dropout_mv = 1000*(vbat_drop - target)
echo "dropout_mv = $&dropout_mv"
.endc
.end
