* a known netlist for the reader: comments of each kind, a continuation, scale letters
.subckt blk vbat gnd in out
* a full-line comment: XMNO out in gnd gnd sg13_hv_nmos w=9u l=9u
XM1 out in gnd gnd sg13_hv_nmos w=2.5u l=0.45u ; inline comment: w=99u
XM2 out in vbat vbat sg13_hv_pmos
+ w=12u l=2u $ a dollar comment after a blank
+ as=3.6p ad=3.6p ps=24.6u pd=24.6u
XR1 in mid gnd rhigh w=0.5u l=184u ; 500 kOhm; a second ';' in the comment
XC1 out gnd cap_cmim w=18.3u l=18.3u
Cw0 out gnd 1.8439e-15
.ends blk
.subckt other a b
XR2 a b gnd rppd w=1u l=1.25meg
.ends other
