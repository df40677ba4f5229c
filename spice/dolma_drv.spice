* dolma_drv: gate driver keyed to vout's edges, ground-referenced and expansive; the pass's minimum current
* A dip reaches a common-gate NMOS through Cs1, a rise a common-gate PMOS through Cs2. Each one's
* current above its bias flows in a resistor to the replica node vrep, and that node (r1, r2) drives an
* output device that idles at 1 to 5 nA and turns hard on only for a large edge. Sizes from the gm/ID
* tables (make gmid); figures in the comments are typical unless a corner is named.
.subckt dolma_drv vbat gnd vout gate ibias run_h run_hb

* bias lines from the ibias line (its diode: w = 5 um, l = 4 um at 2.5 uA)
XMB1 b1c ibias gnd gnd sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 1/5 of the ibias diode, 0.5 uA
XMB1C vbpd vcn b1c gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; cascode on vcn: XMB1's drain at 0.4 V, as the sinks', so XMB5 equals XMS3
XMSU vbpd ibias b1c gnd sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; start-up: conducts only while b1c sits near ground, so the loop vbpd, vcn, XMB1C cannot rest at zero current
XMB2 vbpd vbpd vbat vbat sg13_hv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; PMOS diode, gm/ID 12; drawn as two units of XMB3's size about XMB5's and XMB3
XMB3 vcn vbpd vbat vbat sg13_hv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.25 uA for the common-gate line
XMCB vcn vcn gnd gnd sg13_hv_nmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; gm/ID near 6: vcn 0.3 V above XMCN's Vgs, the sinks' headroom

* replica of the two output devices: vrep is their common rest gate voltage
XMB4 vrep vbpd vbat vbat sg13_hv_pmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 50 nA
XMR vrep vrep gnd gnd sg13_hv_nmos w=240u l=1u as=72p ad=72p ps=480.6u pd=480.6u ; 48 times XMPD: 0.2 nA/um, XMPD and XMPS rest at 1 nA (-40 C) to 5 nA (85 C); drawn as 48 units of XMPD's size around XMPD and XMPS
XCR vrep gnd cap_cmim w=36.6u l=36.6u ; 2 pF: takes the resistors' event current; a move of vrep is common to both outputs

* dip detector: common-gate NMOS, vout coupled to its source, folded once into r1
XCS1 s1 vout cap_cmim w=18.3u l=18.3u ; s1 on the top plate, so the bottom plate's substrate capacitance sits on vout; Cs1 = 0.5 pF: on a dip XMCN carries 0.5 uA + Cs1*dv/dt
XMS1 s1 ibias gnd gnd sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 0.5 uA sink, as XMB1
XMCN d1 vcn s1 gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; gm/ID 20 at rest: s1 follows the first 30 mV of a fast dip, its current grows as exp(dip/nUt)
XMM1 d1 d1 vbat vbat sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; fold diode, gm/ID 11, 40 fF on d1: 8 ns at rest
XMM2 r1 d1 vbat vbat sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; copy into r1, unit 1 of M = 2
XMM3 r1 d1 vbat vbat sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; unit 2
XMS2 r1 ibias gnd gnd sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; cancels the copied bias at r1, unit 1
XMS4 r1 ibias gnd gnd sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; unit 2
XR1 vrep r1 gnd rhigh w=0.5u l=14.71u b=11 ; 184 um in twelve segments, the bends counted; about 600 kOhm at tt: M*I*R = 0.6 V, M*Cs1*R = 0.6 us; R*C of r1 near 20 ns
XPK1 r1 run_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; parks r1 at ground while run = 0
XMPD gate r1 dgd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; pull-down: 4.4 nA at 85 C, tens of uA with r1 0.6 V up
XRDD dgd gnd gnd rppd w=1u l=14.87u b=1 ; 31 um in two segments, the bend counted; 8 kOhm: linear above 4 uA, so -40 C (small nUt) does not overdrive the gate

* rise detector: common-gate PMOS, gate at ground, vout coupled to its source, into r2 directly
XCS2 s2 vout cap_cmim w=36.6u l=36.6u ; s2 on the top plate, as Cs1; Cs2 = 2 pF: a release rises at 0.1 to 0.5 V/us, four times slower than a dip
XMB5 s2 vbpd vbat vbat sg13_hv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 0.5 uA source, as XMB2; drawn as two units beside XMB3
XMCP r2 gnd s2 vbat sg13_hv_pmos w=16u l=1u as=4.8p ad=4.8p ps=32.6u pd=32.6u ; gm/ID 20, 10 uS: 200 ns on Cs2; body on vbat leaves 0.7 V over r2
XMS3 r2 ibias gnd gnd sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; cancels the bias at r2
XR2 vrep r2 gnd rhigh w=0.5u l=14.68u b=29 ; 460 um in thirty segments, the bends counted; about 1.5 MOhm at tt: Cs2*R = 3 us, 0.15 V/us lifts r2 0.45 V
XPK2 r2 run_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; parks r2 at ground while run = 0
XMPS pu r2 dgs gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; sets the pull-up's current: XMPD's twin on vrep, so their rest currents cancel at the gate
XRDS dgs gnd gnd rppd w=1u l=5.12u b=1 ; 11.5 um in two segments, the bend counted; 3 kOhm: bounds the pull-up at ss, -40 C, 3.3 V, where it relaxed unbounded
XMPUD pu pu vbat vbat sg13_hv_pmos w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u ; mirror diode, 1:1, 50 uA under 1 V of Vsg at ss; drawn as two units between XMPU's two
XMPU gate pu vbat vbat sg13_hv_pmos w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u ; pull-up: copies XMPS onto the gate; drawn as two units

* minimum pass current: 28 uA from vout, its gate also coupled to vout
XCB vout xb cap_cmim w=55u l=55u ; 4.4 pF: about 0.9 of a vout edge reaches xb
XRB ibias xb gnd rhigh w=0.5u l=14.81u b=21 ; 340 um in 22 segments, the bends counted; about 1.1 MOhm at tt from the ibias line
XMBL vout xb gnd gnd sg13_hv_nmos w=56u l=4u as=16.8p ad=16.8p ps=112.6u pd=112.6u ; 11.2 times the ibias diode, 28 uA: no-load margin 46.6 deg at ss, -40 C
.ends dolma_drv
