* switches: on-resistance of the amplifier's input switches Ssh and Sfb at the corner's rail
.param vbat_ac=0 vref_ac=0 vbat_sweep=0
.include $ROOT/benches/sources.inc

* both switches on at once (run_h and run_hb low): fb, Sfb, inm, Ssh, vref in series, 1 mV across
Vfb fb vref_t 1m
Vt vref_t vref 0
XEA vbat 0 vref fb vout ibias iadp 0 0 0 vbat out cmp dside trim_a trim_b idac dolma_ea
Rdac idac 0 100k
Vout vout 0 1.2
Vadp iadp 0 0
Rout out 0 1g
Rcmp cmp 0 1g
Rds dside 0 1g

.control
set num_threads=1
op
* the two switches are equal, so each is half the series resistance
let r_switch_kohm = 1e-3*(1m/abs(i(vfb)))/2
echo "r_switch_kohm = $&r_switch_kohm"
.endc
.end
