* iq_off: current drawn with the regulator disabled, from a transient after a 20 us battery ramp:
* run and pass_en low with vdig present, as dolma_ctrl leaves them with en low (vdig_on = 1), or vdig
* absent (vdig_on = 0); the bias generator's 2.5 uA on (ibias_on = 1) or off (ibias_on = 0)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dolma.spice
.param vdig_on=1 ibias_on=1

* supplies, reference and bias, ramped as at power-up; each pin's current through its own 0 V source
Vsup vsup 0 pwl(0 0 20u {vdd})
Vpin vsup vbat 0
Vdig vdig 0 pwl(0 0 20u {vdig*vdig_on})
Vrefs vrefs 0 pwl(0 0 20u 1.0)
Rref vrefs vref 1k
Ibias vsup ibx pwl(0 0 20u {2.5u*ibias_on})
Rbias vsup ibx 20meg
Vib ibx ibias 0
* the bias generator's current into the ibias pin is printed apart from the vbat pin's

* controls as dolma_ctrl holds them with en low: all low, trim = 100000 (kit cells on vdig)
XB0 run 0 vdig 0 sg13g2_buf_1
XB1 rst_cmp 0 vdig 0 sg13g2_buf_1
XB9 pass_en 0 vdig 0 sg13g2_buf_1
XB2 latch_clk 0 vdig 0 sg13g2_buf_1
XB3 trim5 vdig vdig 0 sg13g2_buf_1
XB4 trim4 0 vdig 0 sg13g2_buf_1
XB5 trim3 0 vdig 0 sg13g2_buf_1
XB6 trim2 0 vdig 0 sg13g2_buf_1
XB7 trim1 0 vdig 0 sg13g2_buf_1
XB8 trim0 0 vdig 0 sg13g2_buf_1
XDUT vbat vdig 0 vref ibias vout run pass_en trim5 trim4 trim3 trim2 trim1 trim0 rst_cmp latch_clk dec dolma

.control
set num_threads=1
tran 20n 40u 0 100n
meas tran ivbat avg i(Vpin) from=30u to=40u
meas tran iibias avg i(Vib) from=30u to=40u
meas tran ivdig avg i(Vdig) from=30u to=40u
meas tran voff_v max v(vout) from=30u to=40u
let off_vbat_ua = 1e6*ivbat
let off_ibias_ua = 1e6*iibias
* vdig's current: the macro's level shifters and the kit's buffers that drive them
let off_vdig_na = -1e9*ivdig
echo "off_vbat_ua = $&off_vbat_ua"
echo "off_ibias_ua = $&off_ibias_ua"
echo "off_vdig_na = $&off_vdig_na"
echo "voff_v = $&voff_v"
.endc
.end
