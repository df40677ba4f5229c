* dolma_ea: NMOS-input folded-cascode error amplifier with the current-mode capacitor multiplier
* Sizes from the sg13_hv gm/ID tables (make gmid) at tt, 27 C, |VDS| = 0.6 V
.subckt dolma_ea vbat gnd vref fb vout ibias iadp run_h run_hb rst_h rst_hb out cmp dside trim_a trim_b idac

* bias lines from ibias (2.5 uA in)
XMNB ibias ibias gnd gnd sg13_hv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; ibias diode, gm/ID 8, long L for a quiet reference; its gate line also feeds dolma_dac
XMNB2 vbp ibias gnd gnd sg13_hv_nmos w=5u l=4u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 2.5 uA into the PMOS diode
XMPB vbp vbp vbat vbat sg13_hv_pmos w=28u l=2u ng=1 as=8.4p ad=8.4p ps=56.6u pd=56.6u ; PMOS unit diode, gm/ID 13: Vsd(sat) near 0.15 V keeps ea_out's top swing
XMNB3 vbpc ibias gnd gnd sg13_hv_nmos w=2.5u l=4u as=0.75p ad=0.75p ps=5.6u pd=5.6u ; 1.25 uA for the PMOS cascode line
XMPC vbpc vbpc vbat vbat sg13_hv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u ; gm/ID 6: vbat - vbpc near 0.95 V, Vsg of the cascode plus Vsd of the top source
XMPB4 vbnc vbp vbat vbat sg13_hv_pmos w=14u l=2u as=4.2p ad=4.2p ps=28.6u pd=28.6u ; half unit, 1.25 uA for the NMOS cascode line
XMNC vbnc vbnc gnd gnd sg13_hv_nmos w=2u l=18u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; gm/ID 4: vbnc near 1.05 V puts XMN3 and XMN4 in saturation with Vds 0.32 V
XMNBS vbsd ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1 uA for the sense-bias line
XMPSD vbsd vbsd vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u ; sense-bias diode, XMPSA's unit

* sense-bias filter, shorted while run = 0
* vbs sits on caps to vbat, so it rides on supply ripple and XMPSA's Vsg stays still
XRBS vbsd vbs gnd rhigh w=0.5u l=50u b=9 ; 1.4 MOhm in ten 50 um segments
XCBS0 vbs vbat cap_cmim w=57.7u l=57.7u ; 10 pF in two units, 5625 um2 at most a MIM
XCBS1 vbs vbat cap_cmim w=57.7u l=57.7u
XSBN vbsd run_hb vbs gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; shorts the filter in calibration, so vbs has settled by the first trial
XSBP vbsd run_h vbs vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input switches, bodies on inm (own well)
XSSH inm run_h vref inm sg13_hv_pmos w=40u l=0.45u ng=4 as=6p ad=6p ps=50u pd=50u ; Ssh, inm to vref in calibration: R_on under 2 kOhm at ss, -40 C, 1.0 V
XSFB inm run_hb fb inm sg13_hv_pmos w=40u l=0.45u ng=4 as=6p ad=6p ps=50u pd=50u ; Sfb, as Ssh: its thermal noise sits at the input

* input pair and tail
XM1 trim_a inm tail gnd sg13_hv_nmos w=140u l=2u ng=10 as=21p ad=21p ps=166u pd=166u ; feedback side on node A: 5 to 10 uA at gm/ID 22 to 20, 280 um2 for flicker
XM2 trim_b vref tail gnd sg13_hv_nmos w=140u l=2u ng=10 as=21p ad=21p ps=166u pd=166u ; reference side on node B, matched to XM1
XMT tail ibias gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=6p ad=6p ps=25u pd=25u ; fixed 10 uA, four times the ibias diode

* adaptive tail: the pass current / 1500, 0 to 12 uA, so 0.1 mA runs at half the 20 mA GBW
XMAD iadp iadp gnd gnd sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u ; load-sense diode
XMAT adl iadp gnd gnd sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMAL tail vbnc adl gnd sg13_hv_nmos w=10u l=4u ng=2 as=1.5p ad=1.5p ps=13u pd=13u ; caps the adaptive part near 12 uA: a fully-on pass would starve A and B and hold itself on
XMAR arl iadp gnd gnd sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u ; copy of the adaptive part for its return
XMALR arp vbnc arl gnd sg13_hv_nmos w=10u l=4u ng=2 as=1.5p ad=1.5p ps=13u pd=13u ; the same cap

* return: half the adaptive part back into A and B, so only the pair's gm follows the load
XMRD0 arp arp vbat vbat sg13_hv_pmos w=96u l=3u ng=4 as=10.8p ad=10.8p ps=105.6u pd=105.6u
XMRD1 arp arp vbat vbat sg13_hv_pmos w=96u l=3u ng=4 as=10.8p ad=10.8p ps=105.6u pd=105.6u
XMRA trim_a arp vbat vbat sg13_hv_pmos w=96u l=3u ng=4 as=10.8p ad=10.8p ps=105.6u pd=105.6u ; XMP1's density (Vsd 0.14 V), 288 um2 for 0.5% matching, 0.1 mV at 20 mA
XMRB trim_b arp vbat vbat sg13_hv_pmos w=96u l=3u ng=4 as=10.8p ad=10.8p ps=105.6u pd=105.6u ; matched to XMRA

* DAC reference: a replica pair at a tenth of the tail with vref/43 across its gates
* I1 - I2 = gm_r * 23 mV follows gm1 over temperature and process and feeds the DAC's diode
XRDT vref vrd gnd rppd w=0.5u l=40u b=1 ; 42 kOhm: 0.56 uA from vref, 0.56 mV across its 1 kOhm source
XRDB0 vrd rdb1 gnd rppd w=0.5u l=40u b=13 ; 1.75 MOhm in six sevenfold units of the top's segment, so 1:42 holds over temperature and corner
XRDB1 rdb1 rdb2 gnd rppd w=0.5u l=40u b=13
XRDB2 rdb2 rdb3 gnd rppd w=0.5u l=40u b=13
XRDB3 rdb3 rdb4 gnd rppd w=0.5u l=40u b=13
XRDB4 rdb4 rdb5 gnd rppd w=0.5u l=40u b=13
XRDB5 rdb5 gnd gnd rppd w=0.5u l=40u b=13
XMTR rtail ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1 uA, a tenth of XMT
XMR1 rp1 vref rtail gnd sg13_hv_nmos w=28u l=4u ng=2 as=4.2p ad=4.2p ps=33u pd=33u ; W/L 7 at 0.5 uA, the pair's density; 112 um2, offset about 4% of 23 mV
XMR2 rp2 vrd rtail gnd sg13_hv_nmos w=28u l=4u ng=2 as=4.2p ad=4.2p ps=33u pd=33u ; matched to XMR1
XMRP1 rp1 rp1 vbat vbat sg13_hv_pmos w=20u l=4u as=6p ad=6p ps=40.6u pd=40.6u ; weak inversion, Vsg near 0.85 V at ss, -40 C leaves the replica 0.4 V at 1.6 V
XMRQ1 idac rp1 vbat vbat sg13_hv_pmos w=20u l=4u as=6p ad=6p ps=40.6u pd=40.6u ; I1 to idac, 80 um2 for 1.5% copies
XMRP2 rp2 rp2 vbat vbat sg13_hv_pmos w=20u l=4u as=6p ad=6p ps=40.6u pd=40.6u
XMRQ2 rn2 rp2 vbat vbat sg13_hv_pmos w=20u l=4u as=6p ad=6p ps=40.6u pd=40.6u ; I2 to the NMOS mirror
XMRN2 rn2 rn2 gnd gnd sg13_hv_nmos w=2u l=20u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMRM2 idac rn2 gnd gnd sg13_hv_nmos w=2u l=20u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; idac sinks I2, so I1 - I2 (0.29 uA at tt) flows on into the DAC

* top current sources, 27.5 uA each: tail half, multiplier, DAC half and cascode leg
XMP1 trim_a vbp vbat vbat sg13_hv_pmos w=308u l=2u ng=11 as=46p ad=46p ps=344u pd=344u ; 11 units of the PMOS diode, gm/ID 13, Vsd(sat) near 0.15 V
XMP2 trim_b vbp vbat vbat sg13_hv_pmos w=308u l=2u ng=11 as=46p ad=46p ps=344u pd=344u ; matched to XMP1

* capacitor multiplier, kx = 10: Cc's current sensed by XMSA and copied ten times into node A
XCC vout sa cap_cmim w=18.3u l=18.3u ; Cc 0.5 pF, kx*Cc 5 pF: its noise grows with Cc and its sense pole, near 2 MHz, bounds its share
XMPSA sa vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u ; 1 uA sense bias at gm/ID 5: its noise is multiplied by kx, so low gm and 80 um2
XMSA sd sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u ; sense diode, 1 uA at gm/ID 19: the least gm_s that keeps the loop gain flat above the sense pole
XKA0 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u ; ten units of the sense diode, each its own mismatch; with XMSA C_d near 0.8 pF
XKA1 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA2 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA3 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA4 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA5 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA6 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA7 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA8 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XKA9 ka sa gnd gnd sg13_hv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XSAC sa vc sd gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; diode cascode at XKAC's density: the diode's drain sits at ka, as its copies' do
XKAC trim_a vc ka gnd sg13_hv_nmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u ; 10 uA in weak inversion: holds the copies' Vds as vbat moves

* node B sink: balances A's 10 uA copy and copies nothing from the sense diode
XMPSB0 sbd vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u ; five units of XMPSA, 5 uA that track A's sense bias with vbat
XMPSB1 sbd vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u
XMPSB2 sbd vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u
XMPSB3 sbd vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u
XMPSB4 sbd vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u
XMSB sbc sbd gnd gnd sg13_hv_nmos w=18u l=8u as=5.4p ad=5.4p ps=36.6u pd=36.6u ; 5 uA at gm/ID 8: low gm and 144 um2 keep the copied noise small
XSBC sbd vc sbc gnd sg13_hv_nmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u ; diode cascode at XKBC's density
XKB0 kb sbd gnd gnd sg13_hv_nmos w=18u l=8u as=5.4p ad=5.4p ps=36.6u pd=36.6u ; two units of XMSB, 10 uA
XKB1 kb sbd gnd gnd sg13_hv_nmos w=18u l=8u as=5.4p ad=5.4p ps=36.6u pd=36.6u
XKBC trim_b vc kb gnd sg13_hv_nmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u ; cascode, as XKAC

* supply feed-forward into the sink's cascode source
* the current s*Cf*vbat passes XKBC and XMP4 and carries the gate and Cm (about 16 pF) along with vbat
XCF0 kb vbat cap_cmim w=57.7u l=57.7u ; 10 pF in two units; kb's pole gm(XKBC)/Cf near 4 MHz
XCF1 kb vbat cap_cmim w=57.7u l=57.7u

* cascode line of the sink and the copies
XMPSK vc vbs vbat vbat sg13_hv_pmos w=5u l=16u as=3p ad=3p ps=20.6u pd=20.6u ; 1 uA, XMPSA's unit
XMNK vc vc gnd gnd sg13_hv_nmos w=1.1u l=8u as=0.33p ad=0.33p ps=2.8u pd=2.8u ; gm/ID 5: vc near 1.0 V leaves 0.25 to 0.4 V across the copies and diodes

* folded cascodes: A feeds the mirror diode, B the output leg or the cal leg
XMP3 dside vbpc trim_a vbat sg13_hv_pmos w=36u l=1u as=10.8p ad=10.8p ps=72.6u pd=72.6u ; 5 to 10 uA at gm/ID 15 to 12
XMP4 out gp4 trim_b vbat sg13_hv_pmos w=36u l=1u as=10.8p ad=10.8p ps=72.6u pd=72.6u ; regulating cascode, gate cut to vbat in calibration
XMP4C cmp gp4c trim_b vbat sg13_hv_pmos w=36u l=1u as=10.8p ad=10.8p ps=72.6u pd=72.6u ; calibration cascode, XMP4's size so B sees the same load

* output mirror, wide-swing NMOS cascode
XMN5 dside vbnc nd gnd sg13_hv_nmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u ; 5 to 10 uA at gm/ID 15 to 12
XMN3 nd dside gnd gnd sg13_hv_nmos w=15u l=4u ng=2 as=2.3p ad=2.3p ps=18u pd=18u ; mirror diode, gm/ID 10: its pole near 20 MHz is in the multiplier's path
XMN4 no dside gnd gnd sg13_hv_nmos w=15u l=4u ng=2 as=2.3p ad=2.3p ps=18u pd=18u ; mirror output, shared by the regulating and the cal leg
XMN6 out gn6 no gnd sg13_hv_nmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u ; regulating cascode, gate to gnd in calibration
XMN6C cmp gn6c no gnd sg13_hv_nmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u ; calibration cascode

* direct Miller capacitor
XCM0 vout out cap_cmim w=62u l=62u ; 11.5 pF in two units (MIM.g): kx*Cc + Cm = 16.5 pF sets GBW at 0.9 to 1.3 MHz
XCM1 vout out cap_cmim w=62u l=62u ; damps the multiplier's local loop at high load, margin of the gate loop at 0.1 mA

* cascode gate switches, DC lines only: regulation with run = 1, calibration with run = 0
XTP4N vbpc run_h gp4 gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; regulating PMOS cascode: vbpc, or vbat in calibration
XTP4P vbpc run_hb gp4 vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XOP4 gp4 run_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XTP4CN vbpc run_hb gp4c gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; cal PMOS cascode, the opposite
XTP4CP vbpc run_h gp4c vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XOP4C gp4c run_hb vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XTN6N vbnc run_h gn6 gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; regulating NMOS cascode: vbnc, or gnd in calibration
XTN6P vbnc run_hb gn6 vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XON6 gn6 run_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XTN6CN vbnc run_hb gn6c gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; cal NMOS cascode, the opposite
XTN6CP vbnc run_h gn6c vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XON6C gn6c run_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* comparison node reset, cmp to dside while rst_h is high
XRSN cmp rst_h dside gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum transmission gate: a few mV of injection on cmp
XRSP cmp rst_hb dside vbat sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dolma_ea
