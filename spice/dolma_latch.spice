* dolma_latch: complementary double-tail comparator, SR hold, vdig output
.subckt dolma_latch vbat vdig gnd inp inn clk_h dec

* clock inverter
Xckp clkb clk_h vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clkb pull-up, 2x for equal edges
Xckn clkb clk_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clkb pull-down, drives about 10 fF

* NMOS preamp, dn_p dn_n fall from vbat, works for inputs above about 0.75 V
Xntail nmid vbat gnd gnd sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail limiter, 2.5-10 uA keeps the pair near weak inversion
Xnsw ntail clk_h nmid gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail switch, next to the pair: the limiter's channel charge stays put
Xnp dn_p inp ntail gnd sg13_hv_nmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; input, 9 um2 for 3.3 mV pair sigma
Xnn dn_n inn ntail gnd sg13_hv_nmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; input, matches Xnp
Xnrp dn_p clk_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dn_p precharge, restores within 10 ns
Xnrn dn_n clk_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dn_n precharge

* PMOS preamp, dp_p dp_n rise from gnd, works for inputs below about 0.85 V at 1.6 V
Xptail pmid gnd vbat vbat sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail limiter, 1.6-6 uA for gain and small kickback
Xpsw ptail clkb pmid vbat sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail switch, next to the pair: the limiter's channel charge stays put
Xpp dp_p inp ptail vbat sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input, 4 um2 for 3.2 mV pair sigma
Xpn dp_n inn ptail vbat sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input, matches Xpp
Xprp dp_p clkb gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dp_p reset, small
Xprn dp_n clkb gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dp_n reset, small

* dp inverted by dynamic stages: no crowbar while a weak preamp leaves dp midway
Xdc1 dpb_p clk_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dpb_p precharge
Xdd1 dpb_p dp_p gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dpb_p discharge, 2 um2: its threshold is the P side's trip
Xdc2 dpb_n clk_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dpb_n precharge
Xdd2 dpb_n dp_n gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dpb_n discharge, matches Xdd1

* regenerative latch, x and y held low until a preamp releases one
Xltail ltail clkb vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; latch tail, fast regeneration
Xpx x y ltail vbat sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cross pull-up, 1 um2 for matching
Xpy y x ltail vbat sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cross pull-up, matches Xpx
Xnx x y gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cross pull-down, 1 um2 for matching
Xny y x gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cross pull-down, matches Xnx

* hold-down paths in series, so the first preamp to move releases its side;
* the N-side device sits at gnd so that a floating dn is never bootstrapped above vbat
Xhx1 x dpb_p hx gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; x hold, P side, 2 um2 for matching
Xhx2 hx dn_n gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; x hold, N side
Xhy1 y dpb_n hy gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; y hold, P side
Xhy2 hy dn_p gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; y hold, N side

* buffers: x and y see equal loads whatever the held decision
Xbxp xb x vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; xb pull-up
Xbxn xb x gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xb pull-down
Xbyp yb y vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; yb pull-up
Xbyn yb y gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; yb pull-down

* NAND SR latch, set by yb, holds while xb = yb = vbat in reset
Xq1 q_h yb vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; set
Xq2 q_h qb_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback
Xq3 q_h yb qm gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down, 2x for the stack
Xq4 qm qb_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down
Xb1 qb_h xb vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset
Xb2 qb_h q_h vbat vbat sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback
Xb3 qb_h xb qbm gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down
Xb4 qbm q_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down

* down-shifter on vdig; a vbat-high gate keeps Xdp off
Xdp dec qb_h vdig vdig sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dec pull-up, one std-cell input plus wire
Xdn dec qb_h gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dec pull-down
.ends dolma_latch
