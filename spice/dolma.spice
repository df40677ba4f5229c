* dolma: the regulator macro, leaf blocks plus the output capacitor, the vdig detector and wire loads
* Included by the benches; dolma_core keeps the pass gate and fb split so that loop benches can break them.

.subckt dolma_core vbat vdig gnd vref ibias vout run_h run_hb pass_h pass_hb rst_h rst_hb clk_h
+ b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb dec ea_out gate fb_div fb_ea

XEA vbat gnd vref fb_ea vout ibias iadp run_h run_hb rst_h rst_hb ea_out cmp dside trim_a trim_b idac dolma_ea
XPASS vbat gnd gate vout fb_div iadp pass_h pass_hb dolma_pass
XDAC vbat gnd idac run_h run_hb b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb trim_a trim_b dolma_dac
XLATCH vbat vdig gnd dside cmp clk_h dec dolma_latch ; dec = 1 (keep the trial bit) once cmp has fallen below dside
XDRV vbat gnd vout gate ibias run_h run_hb dolma_drv

* output capacitor, 20 units of 10 pF
XC00 vout gnd cap_cmim w=81.65u l=81.65u
XC01 vout gnd cap_cmim w=81.65u l=81.65u
XC02 vout gnd cap_cmim w=81.65u l=81.65u
XC03 vout gnd cap_cmim w=81.65u l=81.65u
XC04 vout gnd cap_cmim w=81.65u l=81.65u
XC05 vout gnd cap_cmim w=81.65u l=81.65u
XC06 vout gnd cap_cmim w=81.65u l=81.65u
XC07 vout gnd cap_cmim w=81.65u l=81.65u
XC08 vout gnd cap_cmim w=81.65u l=81.65u
XC09 vout gnd cap_cmim w=81.65u l=81.65u
XC10 vout gnd cap_cmim w=81.65u l=81.65u
XC11 vout gnd cap_cmim w=81.65u l=81.65u
XC12 vout gnd cap_cmim w=81.65u l=81.65u
XC13 vout gnd cap_cmim w=81.65u l=81.65u
XC14 vout gnd cap_cmim w=81.65u l=81.65u
XC15 vout gnd cap_cmim w=81.65u l=81.65u
XC16 vout gnd cap_cmim w=81.65u l=81.65u
XC17 vout gnd cap_cmim w=81.65u l=81.65u
XC18 vout gnd cap_cmim w=81.65u l=81.65u
XC19 vout gnd cap_cmim w=81.65u l=81.65u

* estimated wire loads
* inside the drawn blocks their extractions carry the wiring (the pass's gate bus and divider tap
* included); what stays is the capacitor array and the routes between the blocks, not yet drawn
XW1 vout gnd cparasitic c=1p ; vout across the 400 um capacitor array
XW2 gate gnd cparasitic c=0.02p ; pass gate between the amplifier, the pass and the driver, about 100 um of Metal2
XW4 fb_div gnd cparasitic c=0.02p ; divider tap from the pass to the amplifier, about 100 um of Metal2
XW10 vref gnd cparasitic c=0.1p
XW11 ibias gnd cparasitic c=0.1p
.ends dolma_core

.subckt dolma vbat vdig gnd vref ibias vout run pass_en trim5 trim4 trim3 trim2 trim1 trim0 rst_cmp latch_clk dec

* level shifters, vdig to vbat
XLRUN vbat vdig gnd run run_s run_sb dolma_lvlsh
XLPASS vbat vdig gnd pass_en pass_s pass_sb dolma_lvlsh
XLRST vbat vdig gnd rst_cmp rst_h rst_hb dolma_lvlsh
XLCLK vbat vdig gnd latch_clk clk_h clk_hb dolma_lvlsh
XLT5 vbat vdig gnd trim5 b5h b5hb dolma_lvlsh
XLT4 vbat vdig gnd trim4 b4h b4hb dolma_lvlsh
XLT3 vbat vdig gnd trim3 b3h b3hb dolma_lvlsh
XLT2 vbat vdig gnd trim2 b2h b2hb dolma_lvlsh
XLT1 vbat vdig gnd trim1 b1h b1hb dolma_lvlsh
XLT0 vbat vdig gnd trim0 b0h b0hb dolma_lvlsh

* vdig detector: det is high while vdig is absent and then holds run_h low
XMD1 det vdig gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; on from vdig = 0.8 V, 100 times the pull-up
XMD2 det vdig dp1 vbat sg13_hv_pmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak pull-up gated by vdig, 60 um in three: full with vdig absent, tens of nA with it present
XMD3 dp1 vdig dp2 vbat sg13_hv_pmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMD4 dp2 vdig vbat vbat sg13_hv_pmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* run_h = run_s and not det (NOR of run_sb and det), then its complement
XMR1 rn1 run_sb vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMR2 run_h det rn1 vbat sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMR3 run_h run_sb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR4 run_h det gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR5 run_hb run_h vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMR6 run_hb run_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* pass_h = pass_s and not det, the same gate: the pass stays off while vdig is absent
XMQ1 qn1 pass_sb vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMQ2 pass_h det qn1 vbat sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMQ3 pass_h pass_sb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMQ4 pass_h det gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMQ5 pass_hb pass_h vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMQ6 pass_hb pass_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

XCORE vbat vdig gnd vref ibias vout run_h run_hb pass_h pass_hb rst_h rst_hb clk_h
+ b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb dec gate gate fb fb dolma_core
.ends dolma
