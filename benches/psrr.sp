* psrr: supply rejection at 100 kHz, 20 mA (rload = 60); --at rload=1200 or 12000 gives 1 and 0.1 mA
.include $ROOT/spice/dolma.spice
.param vbat_ac=1 vref_ac=0 vbat_sweep=0 rload=60
.include $ROOT/benches/core.inc
Rload vout 0 {rload}
* 20 mA at 1.2 V
.control
set num_threads=1
ac dec 20 10 10meg
let rej = -db(v(vout)/v(vbat))
meas ac psrr_db find rej at=100k
meas ac psrr_1k_db find rej at=1k
meas ac psrr_worst_db min rej from=10 to=10meg
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt rej
.endc
.end
