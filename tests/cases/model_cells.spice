* the model bench's constants from a small netlist: the multiplier, node B's sink, the capacitors,
* the driver's resistors and the core's wire estimates
.subckt dolma_ea vbat gnd vref fb vout ibias iadp run_h run_hb rst_h rst_hb out cmp dside trim_a trim_b idac
XMSA sd sa gnd gnd sg13_hv_nmos w=12u l=2u ; the sense diode
XKA0 ka sa gnd gnd sg13_hv_nmos w=12u l=2u
XKA1 ka sa gnd gnd sg13_hv_nmos w=12u l=2u
XKA2 ka sa gnd gnd sg13_hv_nmos
+ w=12u l=2u $ a continued copy
XKA3 ka sa gnd gnd sg13_hv_nmos w=12u l=2u
XMSB sbc sbd gnd gnd sg13_hv_nmos w=18u l=8u
XKB0 kb sbd gnd gnd sg13_hv_nmos w=18u l=8u
XKB1 kb sbd gnd gnd sg13_hv_nmos w=18u l=8u
XMPSA sa vbs vbat vbat sg13_hv_pmos w=5u l=16u
XM1 trim_a inm tail gnd sg13_hv_nmos w=140u l=2u
XM2 trim_b vref tail gnd sg13_hv_nmos w=140u l=2u
XCC vout sa cap_cmim w=18.3u l=18.3u
XCM0 vout out cap_cmim w=62u l=62u
XCM1 out vout cap_cmim w=62u l=62u
XCF0 kb vbat cap_cmim w=57.7u l=57.7u
.ends dolma_ea
.subckt dolma_drv vbat gnd vout gate ibias run_h run_hb
XCS1 vout s1 cap_cmim w=18.3u l=18.3u ; Cs1 = 0.5 pF
XCS2 vout s2 cap_cmim w=36.6u l=36.6u
XR1 vrep r1 gnd rhigh w=0.5u l=184u ; 500 kOhm
XR2 vrep r2 gnd rhigh w=0.5u l=460u
XCB vout xb cap_cmim w=55u l=55u
XRB ibias xb gnd rhigh w=0.5u l=340u ; 1 MOhm from the ibias line
XMBL vout xb gnd gnd sg13_hv_nmos w=56u l=4u as=16.8p ad=16.8p ps=112.6u pd=112.6u ; 28 uA
.ends dolma_drv
.subckt dolma_pass vbat gnd gate vout fb iadp pass_h pass_hb
XR1 vout fb gnd rppd w=1u l=77u
.ends dolma_pass
.subckt dolma_dac vbat gnd ibn run_h run_hb b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb trim_a trim_b
XU0_0 d0 ng gnd gnd sg13_hv_nmos w=0.6u l=25u
.ends dolma_dac
.subckt dolma_core vbat gnd vout gate fb_div
XC00 vout gnd cap_cmim w=81.65u l=81.65u
XC01 vout gnd cap_cmim w=81.65u l=81.65u
XC02 vout gnd cap_cmim w=81.65u l=81.65u
XW1 vout gnd cparasitic c=1p
XW2 gate gnd cparasitic c=0.3p
XW4 fb_div gnd cparasitic c=0.05p
.ends dolma_core
