* psrr: supply rejection at 100 kHz at {iload} (20 mA unless a row says), 200 pF
.include $ROOT/spice/dolma.spice
.param vbat_ac=1 vref_ac=0 vbat_sweep=0 iload=20m
.include $ROOT/benches/core.inc
Rload vout 0 {1.2/iload}
* 60 Ohm at 20 mA; a resistor, not a sink (a sink admits an operating point with vout negative)
.control
set num_threads=1
ac dec 20 10 20meg
* swept past 10 MHz so that the 10 MHz spot value and the 0 dB crossing below it are interpolated
let rej = -db(v(vout)/v(vbat))
meas ac psrr_db find rej at=100k
* spot values a PLL designer reads: the reference's and loop filter's band up to the VCO's offsets
meas ac psrr_1k_db find rej at=1k
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1m_db find rej at=1meg
meas ac psrr_10m_db find rej at=10meg
meas ac psrr_worst_db min rej from=10 to=10meg
* the lowest frequency where rejection has fallen to 0 dB, where supply ripple reaches vout at full size
* (fails, and is listed in may_fail, if rejection stays above 0 dB up to 10 MHz); psrr_0db_mhz is the
* same in MHz, and 10 where there is none (a failed measure keeps the value set before it)
let psrr_0db_hz = 10meg
meas ac psrr_0db_hz when rej=0 cross=1 from=10 to=10meg
let psrr_0db_mhz = psrr_0db_hz/1e6
echo "psrr_0db_mhz = $&psrr_0db_mhz"
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt rej
.endc
.end
