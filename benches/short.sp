* short: vout shorted to ground while regulating at 10 mA; the current the battery then feeds into
* the short, from a transient (the macro has no current limit: this is what bounds it)
.include $ROOT/spice/dolma.spice
.param vbat_ac=0 vref_ac=0 vbat_sweep=0
.include $ROOT/benches/core.inc
Rload vout 0 120

* the short: 10 mOhm from 10 us on (the switch closes at once, so the first nanoseconds' current,
* vbat's coupling into vout through the pass, is not the short's own and is not read)
Sshort vout 0 ctl 0 swshort
Vctl ctl 0 pwl(0 0 10u 0 10.1u 1)
.model swshort sw vt=0.5 vh=0 ron=10m roff=1e12

.control
set num_threads=1
tran 10n 40u 0 20n
let ibat = -i(Vbat)
meas tran ibat_reg avg ibat from=5u to=10u
meas tran ibat_short avg ibat from=30u to=40u
meas tran vout_short_v avg v(vout) from=30u to=40u
let short_ma = 1000*ibat_short
echo "short_ma = $&short_ma"
echo "vout_short_v = $&vout_short_v"
.endc
.end
