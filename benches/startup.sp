* startup: supply ramp, calibration under dolma_ctrl (d_cosim), regulation at 10 mA
.include $ROOT/spice/dolma.spice
.param vdig_delay=0 vdig_on=1 recal_at=1
.include $ROOT/benches/enable.inc
* the regulated target is 1.2 times vref: 1.2 V at the nominal 1.0 V, and with vref off nominal
* (`make tolerances`) the error is the regulator's own
.csparam vtarget={1.2*vref_v}

* load: 120 ohm, 10 mA at 1.2 V
Rload vout 0 120

.control
set num_threads=1
save v(vout) v(vbat) v(en) v(run) v(pass_en) v(pgood) v(dec) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(xdut.xcore.cmp) v(xdut.xcore.dside) v(xdut.gate)
tran 20n 160u 0 100n
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vout) v(vbat) v(run) v(xdut.gate)
let err = abs(v(vout) - $&vtarget)
meas tran vout_avg avg v(vout) from=150u to=160u
meas tran vout_peak_v max v(vout)
let vout_error_mv = 1000*abs(vout_avg - $&vtarget)
* settle: the last time |vout - 1.2 V| exceeds 1% after en rises (vectors, so that a run without
* an enable or without regulation still prints its figures). Without an enable there is no
* settling to time, so the figure is the whole run, 160 us, which fails the 100 us row.
let en_hi = v(en) gt 0.5
let en_seen = vecmax(en_hi)
let t_en = vecmin(time + 1*(1 - en_hi))
let out_band = err gt 0.01*$&vtarget
let t_settle = vecmax(time*out_band)
let settle_us = en_seen*(t_settle - t_en)*1e6 + (1 - en_seen)*160
meas tran code_bit5 find v(trim5) at=159u
meas tran code_bit4 find v(trim4) at=159u
meas tran code_bit3 find v(trim3) at=159u
meas tran code_bit2 find v(trim2) at=159u
meas tran code_bit1 find v(trim1) at=159u
meas tran code_bit0 find v(trim0) at=159u
let code = 32*(code_bit5 gt 0.5) + 16*(code_bit4 gt 0.5) + 8*(code_bit3 gt 0.5) + 4*(code_bit2 gt 0.5) + 2*(code_bit1 gt 0.5) + (code_bit0 gt 0.5)
echo "vout_error_mv = $&vout_error_mv"
echo "vout_peak_v = $&vout_peak_v"
echo "settle_us = $&settle_us"
echo "trim_code = $&code"
* power-good: its rise after en, and vout's error from then on (160 us, its whole time, without one)
let pg_hi = v(pgood) gt 0.5
let pg_seen = vecmax(pg_hi)
let t_pg = vecmin(time + 1*(1 - pg_hi))
let pgood_us = pg_seen*(t_pg - t_en)*1e6 + (1 - pg_seen)*160
let pgood_error_mv = 1000*vecmax(pg_hi*err) + (1 - pg_seen)*1000
echo "pgood_us = $&pgood_us"
echo "pgood_error_mv = $&pgood_error_mv"
.endc
.end
