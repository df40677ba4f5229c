* iq: battery-rail current at no load, regulating with a static code, from a transient
.include $ROOT/spice/dolma.spice
.param vbat_ac=0 vref_ac=0 vbat_sweep=0
.include $ROOT/benches/regulate.inc
.control
set num_threads=1
tran 10n 20u 0 50n
let ibat = -i(Vbat)
meas tran ibat_avg avg ibat from=10u to=20u
meas tran vout_noload avg v(vout) from=10u to=20u
let iq_ua = 1e6*ibat_avg
echo "iq_ua = $&iq_ua"
.endc
.end
