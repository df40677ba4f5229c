dolma_latch bench: decisions at 2 mV, delay, static current, kickback
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: latch alone on vb and vd
vb vbat 0 {vdd}
vd vdig 0 {vdig}
vb_clk vbat_clk 0 {vdd}
vdd_logic vdig_logic 0 {vdig}

* clock: standard cell on vdig, then the clock level shifter
* twelve decisions at 1 MHz, the last evaluation held to 45 us, then reset held
vclk clk_logic 0 pwl(0 0 0.1u 0 0.102u {vdig} 0.6u {vdig} 0.602u 0 1.1u 0 1.102u {vdig} 1.6u {vdig} 1.602u 0
+ 2.1u 0 2.102u {vdig} 2.6u {vdig} 2.602u 0 3.1u 0 3.102u {vdig} 3.6u {vdig} 3.602u 0
+ 4.1u 0 4.102u {vdig} 4.6u {vdig} 4.602u 0 5.1u 0 5.102u {vdig} 5.6u {vdig} 5.602u 0
+ 6.1u 0 6.102u {vdig} 6.6u {vdig} 6.602u 0 7.1u 0 7.102u {vdig} 7.6u {vdig} 7.602u 0
+ 8.1u 0 8.102u {vdig} 8.6u {vdig} 8.602u 0 9.1u 0 9.102u {vdig} 9.6u {vdig} 9.602u 0
+ 10.1u 0 10.102u {vdig} 10.6u {vdig} 10.602u 0 11.1u 0 11.102u {vdig} 45u {vdig} 45.002u 0)
xclk_drv clk_lv clk_logic vdig_logic 0 sg13g2_buf_1
xclk_sh vbat_clk vdig_logic 0 clk_lv clk_h clk_hb dolma_lvlsh

* inputs: 2 mV at 0.6, 0.3 and 1.0 V in turn; the signs are the first twelve bits of the
* LFSR x^7 + x^6 + 1 from seed 1011010 (1 1 0 1 1 1 1 0 1 1 0 0), so that equal decisions follow
* each other and a latch that merely toggles is caught
vsp src_p 0 pwl(0 0.601 0.7u 0.601 0.705u 0.301 1.7u 0.301 1.705u 0.999 2.7u 0.999 2.705u 0.601
+ 3.7u 0.601 3.705u 0.301 4.7u 0.301 4.705u 1.001 5.7u 1.001 5.705u 0.601 6.7u 0.601 6.705u 0.299
+ 7.7u 0.299 7.705u 1.001 8.7u 1.001 8.705u 0.601 9.7u 0.601 9.705u 0.299 10.7u 0.299 10.705u 0.999)
vsn src_n 0 pwl(0 0.599 0.7u 0.599 0.705u 0.299 1.7u 0.299 1.705u 1.001 2.7u 1.001 2.705u 0.599
+ 3.7u 0.599 3.705u 0.299 4.7u 0.299 4.705u 0.999 5.7u 0.999 5.705u 0.599 6.7u 0.599 6.705u 0.301
+ 7.7u 0.301 7.705u 0.999 8.7u 0.999 8.705u 0.599 9.7u 0.599 9.705u 0.301 10.7u 0.301 10.705u 1.001)
vmp src_p sp 0
vmn src_n sn 0
rsp sp inp 10k
rsn sn inn 10k
cinp inp 0 300f
cinn inn 0 300f

xdut vbat vdig 0 inp inn clk_h dec dolma_latch

* next stage: a standard-cell input
xload dec_b dec vdig_logic 0 sg13g2_inv_1

* start with dec low, against the first decision
.ic v(xdut.q_h)=0 v(xdut.qb_h)={vdd}

.control
set num_threads=1
save v(vbat) v(vdig) v(clk_h) v(dec) v(inp) v(inn) i(vb) i(vd) i(vmp) i(vmn)
tran 0.1n 55u 0 20n
let vbat_half = v(vbat)[0]/2
let vdig_half = v(vdig)[0]/2
set vbat_half = "$&vbat_half"
set vdig_half = "$&vdig_half"

* decisions at 300 ns and held at 950 ns after each clock edge; the delay from the decisions
* that change dec, counted in m
compose expected values 1 1 0 1 1 1 1 0 1 1 0 0
let last = 0
let m = 0
let latch_errors = 0
let latch_delay_ns = 0
let latch_kickback_fc = 0
let k = 0
while k lt 12
  let t_edge = 0.1u + k*1u
  let t_early = t_edge + 300n
  let t_late = t_edge + 950n
  let t_end = t_edge + 450n
  set t_early = "$&t_early"
  set t_late = "$&t_late"
  set t_edge = "$&t_edge"
  set t_end = "$&t_end"
  let n = k + 1
  set n = "$&n"
  meas tran d_early find v(dec) at=$t_early
  meas tran d_late find v(dec) at=$t_late
  let wrong = (abs((d_early gt vdig_half) - expected[k]) + abs((d_late gt vdig_half) - expected[k])) gt 0
  let latch_errors = latch_errors + wrong
  if expected[k] ne last
    let m = m + 1
    set m = "$&m"
    meas tran t_dec trig v(clk_h) val=$vbat_half rise=$n targ v(dec) val=$vdig_half cross=$m
    let latch_delay_ns = max(latch_delay_ns, 1e9*t_dec)
  end
  let last = expected[k]
  * net charge drawn through each input resistor during the evaluation
  meas tran q_p integ i(vmp) from=$t_edge to=$t_end
  meas tran q_n integ i(vmn) from=$t_edge to=$t_end
  let latch_kickback_fc = max(latch_kickback_fc, 1e15*max(abs(q_p), abs(q_n)))
  let k = k + 1
end

* supply current, late in a held evaluation and a held reset
meas tran i_bat_eval avg i(vb) from=44u to=45u
meas tran i_dig_eval avg i(vd) from=44u to=45u
meas tran i_bat_rst avg i(vb) from=54u to=55u
meas tran i_dig_rst avg i(vd) from=54u to=55u
let latch_static_na = 1e9*max(abs(i_bat_rst)+abs(i_dig_rst), abs(i_bat_eval)+abs(i_dig_eval))

print latch_errors latch_delay_ns latch_static_na latch_kickback_fc
.endc
.end
