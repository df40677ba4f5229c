* pass_ron: resistance from vbat through the pass to vout at 20 mA with the gate at ground (dropout),
* vbat at 1.45 V (1.2 V plus the specification's 250 mV dropout limit); also the divider's vout/fb
* (1.2 for 1.2 V from the 1.0 V reference) and its R2:R1, fb over the drop across R1 (5.0)
.param vbat_v=1.45 iload=20m

* battery through its source resistance; the figure is taken at the block's own vbat port
Vbat0 vb0 0 {vbat_v}
Rsrc vb0 vbat 0.2

* the amplifier and driver pull the gate to ground in dropout
Rgate gate 0 10k

* pass_h and pass_hb as the level shifters' output inverters hold them in regulation (S2 and Sdis off)
Rph vbat pass_h 5k
Rphb pass_hb 0 5k

* iadp into the amplifier's load-sense diode and its two mirror gates
XMAD iadp iadp 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMAT adl iadp 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMAR arl iadp 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Vadl adl 0 0.6
Varl arl 0 0.6

* fb into the amplifier's input switch and its wire
XCfb fb 0 cparasitic c=50f

XDUT vbat 0 gate vout fb iadp pass_h pass_hb dolma_pass

* 20 mA load and the 200 pF output capacitor, 20 units of 10 pF as in the macro
Iload vout 0 {iload}
XC00 vout 0 cap_cmim w=81.65u l=81.65u
XC01 vout 0 cap_cmim w=81.65u l=81.65u
XC02 vout 0 cap_cmim w=81.65u l=81.65u
XC03 vout 0 cap_cmim w=81.65u l=81.65u
XC04 vout 0 cap_cmim w=81.65u l=81.65u
XC05 vout 0 cap_cmim w=81.65u l=81.65u
XC06 vout 0 cap_cmim w=81.65u l=81.65u
XC07 vout 0 cap_cmim w=81.65u l=81.65u
XC08 vout 0 cap_cmim w=81.65u l=81.65u
XC09 vout 0 cap_cmim w=81.65u l=81.65u
XC10 vout 0 cap_cmim w=81.65u l=81.65u
XC11 vout 0 cap_cmim w=81.65u l=81.65u
XC12 vout 0 cap_cmim w=81.65u l=81.65u
XC13 vout 0 cap_cmim w=81.65u l=81.65u
XC14 vout 0 cap_cmim w=81.65u l=81.65u
XC15 vout 0 cap_cmim w=81.65u l=81.65u
XC16 vout 0 cap_cmim w=81.65u l=81.65u
XC17 vout 0 cap_cmim w=81.65u l=81.65u
XC18 vout 0 cap_cmim w=81.65u l=81.65u
XC19 vout 0 cap_cmim w=81.65u l=81.65u

.control
set num_threads=1
op
let pass_ron_ohm = (v(vbat) - v(vout))/20m
let divider_ratio = v(vout)/v(fb)
let divider_r2_r1 = v(fb)/(v(vout) - v(fb))
let vout_v = v(vout)
echo "pass_ron_ohm = $&pass_ron_ohm"
echo "divider_ratio = $&divider_ratio"
echo "divider_r2_r1 = $&divider_r2_r1"
echo "vout_v = $&vout_v"
.endc
.end
