* startup: supply ramp, calibration under dolma_ctrl (d_cosim), regulation at 10 mA
.include $ROOT/spice/dolma.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdig_delay=0 vdig_on=1 ten={vdig_delay+30u}

* supplies, reference and bias from the bench
Vbat vbat 0 pwl(0 0 20u {vdd})
Vdig vdig 0 pwl(0 0 {vdig_delay} 0 {vdig_delay+5u} {vdig*vdig_on})
Vrefs vrefs 0 pwl(0 0 20u 1.0)
Rref vrefs vref 1k
* reference source impedance
Ibias vbat ibias pwl(0 0 20u 2.5u)
Rbias vbat ibias 20meg
* bias source output resistance

* load: 120 ohm, 10 mA at 1.2 V
Rload vout 0 120

* clock, reset, enable (vdig domain)
Vclk clk 0 pulse(0 {vdig*vdig_on} 0.5u 5n 5n 495n 1u)
Vrstn rst_n 0 pwl(0 0 {vdig_delay+8u} 0 {vdig_delay+8.005u} {vdig*vdig_on})
Ven en 0 pwl(0 0 {ten} 0 {ten+5n} {vdig*vdig_on})

* control logic under d_cosim
.model ctrl d_cosim simulation="$ROOT/build/dolma_ctrl_cosim"
.model todig adc_bridge in_low={0.3*vdig} in_high={0.7*vdig}
.model toana dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n
ain [clk rst_n en dec] [clk_d rst_n_d en_d dec_d] todig
actrl [clk_d rst_n_d en_d dec_d] [run_d rst_cmp_d latch_clk_d done_d t5_d t4_d t3_d t2_d t1_d t0_d] ctrl
aout [run_d rst_cmp_d latch_clk_d done_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [run_o rst_cmp_o latch_clk_o done t5_o t4_o t3_o t2_o t1_o t0_o] toana

* logic outputs through the kit's standard cells on vdig
XB0 run run_o vdig 0 sg13g2_buf_1
XB1 rst_cmp rst_cmp_o vdig 0 sg13g2_buf_1
XB2 latch_clk latch_clk_o vdig 0 sg13g2_buf_1
XB3 trim5 t5_o vdig 0 sg13g2_buf_1
XB4 trim4 t4_o vdig 0 sg13g2_buf_1
XB5 trim3 t3_o vdig 0 sg13g2_buf_1
XB6 trim2 t2_o vdig 0 sg13g2_buf_1
XB7 trim1 t1_o vdig 0 sg13g2_buf_1
XB8 trim0 t0_o vdig 0 sg13g2_buf_1

XDUT vbat vdig 0 vref ibias vout run trim5 trim4 trim3 trim2 trim1 trim0 rst_cmp latch_clk dec dolma

.control
set num_threads=1
save v(vout) v(vbat) v(en) v(run) v(dec) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(xdut.xcore.cmp) v(xdut.xcore.dside) v(xdut.gate)
tran 20n 160u 0 100n
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vout) v(vbat) v(run) v(xdut.gate)
let err = abs(v(vout) - 1.2)
meas tran vout_avg avg v(vout) from=150u to=160u
meas tran vout_peak_v max v(vout)
let vout_error_mv = 1000*abs(vout_avg - 1.2)
* settle: the last time |vout - 1.2 V| exceeds 1% after en rises (vectors, so that a run without
* an enable or without regulation still prints its figures). Without an enable there is no
* settling to time, so the figure is the whole run, 160 us, which fails the 100 us row.
let en_hi = v(en) gt 0.5
let en_seen = vecmax(en_hi)
let t_en = vecmin(time + 1*(1 - en_hi))
let out_band = err gt 0.012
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
.endc
.end
