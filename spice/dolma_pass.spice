* dolma_pass: pass PMOS, calibration gate clamp and vout discharge, rppd feedback divider
.subckt dolma_pass vbat gnd gate vout fb iadp pass_h pass_hb

* pass device and its load sense
XMPASS vout gate vbat vbat sg13_hv_pmos w=3000u l=0.45u ng=150 as=570p ad=570p ps=3060u pd=3060u ; 20 mA under 0.2 V at ss, -40 C; about 6 pF of gate, so the gate slews fast on a step
XMSNS iadp gate vbat vbat sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1/1500 of the pass, feeds the amplifier's adaptive tail

* clamp and discharge while calibrating
XS2 gate pass_h vbat vbat sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; holds the pass off through the ramp and the first calibration
XSDIS vout pass_hb gnd gnd sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 10 kOhm at tt, 22 kOhm at ss and 1.6 V: 200 pF discharged in a few us

* divider 1:5, six equal 20 kOhm units in a row, a shorted dummy at each end for equal etch
XRDL gnd gnd gnd rppd w=1u l=77u ; dummy, both ends on gnd
XR1 vout fb gnd rppd w=1u l=77u ; 10 uA at 1.2 V
XR2A fb r2a gnd rppd w=1u l=77u
XR2B r2a r2b gnd rppd w=1u l=77u
XR2C r2b r2c gnd rppd w=1u l=77u
XR2D r2c r2d gnd rppd w=1u l=77u
XR2E r2d gnd gnd rppd w=1u l=77u
XRDR gnd gnd gnd rppd w=1u l=77u ; dummy, both ends on gnd
.ends dolma_pass
