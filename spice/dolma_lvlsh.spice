* dolma_lvlsh: vdig to vbat level shifter, true and complement
.subckt dolma_lvlsh vbat vdig gnd in out outb

* input inverter on vdig
Xip inb in vdig vdig sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inb pull-up, wide for 1.08 V drive
Xin inb in gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inb pull-down, min L

* pull-downs from vdig logic
Xn1 a in gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sets a low, wide: 1.08 V gate at ss/-40 C
Xn2 b inb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sets b low, matches Xn1

* hold pair, lopsided so that b powers up low
Xk1 a b gnd gnd sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; holds a low, weak: Xs1 Xc1 overcome it
Xk2 b a gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds b low, strong: power-up default

* current-limited pull-ups, each stack throttled by its own input
Xs1 sa in vbat vbat sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a limiter, gate at vdig weakens it while Xn1 pulls
Xc1 a b sa vbat sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a pull-up, long L: below Xn1 by 10x at 3.3 V
Xs2 sb inb vbat vbat sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; b limiter, as Xs1
Xc2 b a sb vbat sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; b pull-up, as Xc1

* power-up bias: a follows vbat, b stays at gnd, so out = 0 with vdig absent
Xca vbat a cap_cmim w=3u l=3u ; 13.5 fF, sets the state for ramps of 1 us to 1 s
Xcb b gnd cap_cmim w=3u l=3u ; 13.5 fF, holds b while vbat rises

* output inverters on vbat
Xop out a vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; out pull-up, 70 fF in 3-10 ns
Xon out a gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; out pull-down
Xobp outb b vbat vbat sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; outb pull-up, as Xop
Xobn outb b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outb pull-down, as Xon
.ends dolma_lvlsh
