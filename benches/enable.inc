* enable fixture: the supply ramp and the bench's sources, dolma_ctrl under d_cosim (Verilator) and the
* macro. The test-mode inputs sit low; the controller's outputs reach the macro through the kit's
* standard cells on vdig.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten={vdig_delay+30u}
* nominal reference, bias and controller clock; `make tolerances` takes them off nominal
.param vref_v=1.0 ibias_a=2.5u fclk=1meg

* supplies, reference and bias from the bench
Vbat vbat 0 pwl(0 0 20u {vdd})
Vdig vdig 0 pwl(0 0 {vdig_delay} 0 {vdig_delay+5u} {vdig*vdig_on})
Vrefs vrefs 0 pwl(0 0 20u {vref_v})
Rref vrefs vref 1k
* reference source impedance
Ibias vbat ibias pwl(0 0 20u {ibias_a})
Rbias vbat ibias 20meg
* bias source output resistance

* clock, reset, enable and a recalibration request (vdig domain)
Vclk clk 0 pulse(0 {vdig*vdig_on} {0.5/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
Vrstn rst_n 0 pwl(0 0 {vdig_delay+8u} 0 {vdig_delay+8.005u} {vdig*vdig_on})
Ven en 0 pwl(0 0 {ten} 0 {ten+5n} {vdig*vdig_on})
Vrecal recal 0 pwl(0 0 {recal_at} 0 {recal_at+5n} {vdig*vdig_on} {recal_at+2u} {vdig*vdig_on} {recal_at+2.005u} 0)

* control logic
Vtest test_lo 0 0
.model ctrl d_cosim simulation="$ROOT/build/dolma_ctrl_cosim"
.model todig adc_bridge in_low={0.3*vdig} in_high={0.7*vdig}
.model toana dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n
ain [clk rst_n en dec recal test_lo test_lo test_lo test_lo test_lo test_lo test_lo]
+ [clk_d rst_n_d en_d dec_d recal_d force_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d] todig
actrl [clk_d rst_n_d en_d dec_d recal_d force_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d]
+ [run_d pass_en_d rst_cmp_d latch_clk_d done_d pgood_d t5_d t4_d t3_d t2_d t1_d t0_d
+ rb5_d rb4_d rb3_d rb2_d rb1_d rb0_d] ctrl
aout [run_d pass_en_d rst_cmp_d latch_clk_d done_d pgood_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [run_o pass_en_o rst_cmp_o latch_clk_o done pgood t5_o t4_o t3_o t2_o t1_o t0_o] toana

XB0 run run_o vdig 0 sg13g2_buf_1
XB1 pass_en pass_en_o vdig 0 sg13g2_buf_1
XB2 rst_cmp rst_cmp_o vdig 0 sg13g2_buf_1
XB3 latch_clk latch_clk_o vdig 0 sg13g2_buf_1
XB4 trim5 t5_o vdig 0 sg13g2_buf_1
XB5 trim4 t4_o vdig 0 sg13g2_buf_1
XB6 trim3 t3_o vdig 0 sg13g2_buf_1
XB7 trim2 t2_o vdig 0 sg13g2_buf_1
XB8 trim1 t1_o vdig 0 sg13g2_buf_1
XB9 trim0 t0_o vdig 0 sg13g2_buf_1

XDUT vbat vdig 0 vref ibias vout run pass_en trim5 trim4 trim3 trim2 trim1 trim0 rst_cmp latch_clk dec dolma
