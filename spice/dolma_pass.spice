* dolma_pass: pass PMOS, calibration gate clamp and vout discharge, rppd feedback divider
.subckt dolma_pass vbat gnd gate vout fb run_h run_hb

XMPASS vout gate vbat vbat sg13_hv_pmos w=5000u l=0.45u ng=250 as=950p ad=950p ps=5100u pd=5100u
* 20 mA with 0.2 V across it at ss, -40 C and the gate at 0.3 V; about 12 pF of gate

XS2 gate run_h vbat vbat sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* gate clamp to vbat while run_h is low: holds the pass off through ramp and calibration
XSDIS vout run_hb gnd gnd sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* about 10 kOhm at tt, 22 kOhm at ss and 1.6 V: discharges 200 pF in a few us while calibrating

* divider 1:5 from six equal 20 kOhm rppd units, 10 uA at 1.2 V
XR1 vout fb gnd rppd w=1u l=77u
XR2A fb r2a gnd rppd w=1u l=77u
XR2B r2a r2b gnd rppd w=1u l=77u
XR2C r2b r2c gnd rppd w=1u l=77u
XR2D r2c r2d gnd rppd w=1u l=77u
XR2E r2d gnd gnd rppd w=1u l=77u
.ends dolma_pass
