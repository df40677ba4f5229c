* dac_steps: the trim DAC alone at each code 0 to 63, its span, LSB, DNL and INL
* ibn, trim_a and trim_b as the regulator holds them (run = 1): from a run of the whole regulator
* (schematics, the benches' static regulation fixture at no load, read at its end) at each corner
* tt: diode 263.4 nA at 0.817 V, trim_a and trim_b 0.135 V below vbat
* slow_cold: 294.8 nA at 0.927 V, 0.118 V below vbat
* fast_hot: 238.9 nA at 0.709 V, 0.150 V below vbat
* The three corners differ in their rail, so the rail picks the corner's values.
.param vdrop = {vdd < 2 ? 0.118 : (vdd > 3 ? 0.150 : 0.135)}
.param idiode = {vdd < 2 ? 294.8n : (vdd > 3 ? 238.9n : 263.4n)}
.param vdiode = {vdd < 2 ? 0.927 : (vdd > 3 ? 0.709 : 0.817)}

Vbat vbat 0 {vdd}

* reference: a Norton source with the copy mirrors' output resistance, its short-circuit current
* set so that the diode takes the regulator's current
Iref vbat ibn {idiode + vdiode/100meg}
Rref ibn 0 100meg

* folding nodes: held at their level through the cascodes' source resistance (1/gm, about 10 kOhm)
Vta ta 0 {vdd - vdrop}
Rta ta trim_a 10k
Vtb tb 0 {vdd - vdrop}
Rtb tb trim_b 10k

* code: bit k of v(code), at the rail as the level shifters give it, through their output resistance
Vcode code 0 0
Bb5 s5 0 V = {vdd} * (floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))
Bb4 s4 0 V = {vdd} * (floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
Bb3 s3 0 V = {vdd} * (floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
Bb2 s2 0 V = {vdd} * (floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
Bb1 s1 0 V = {vdd} * (floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
Bb0 s0 0 V = {vdd} * (floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))
Bn5 n5 0 V = {vdd} - v(s5)
Bn4 n4 0 V = {vdd} - v(s4)
Bn3 n3 0 V = {vdd} - v(s3)
Bn2 n2 0 V = {vdd} - v(s2)
Bn1 n1 0 V = {vdd} - v(s1)
Bn0 n0 0 V = {vdd} - v(s0)
R5 s5 b5h 5k
R4 s4 b4h 5k
R3 s3 b3h 5k
R2 s2 b2h 5k
R1 s1 b1h 5k
R0 s0 b0h 5k
R5b n5 b5hb 5k
R4b n4 b4hb 5k
R3b n3 b3hb 5k
R2b n2 b2hb 5k
R1b n1 b1hb 5k
R0b n0 b0hb 5k
Vrun srun 0 {vdd}
Rrun srun run_h 5k
Rrunb run_hb 0 5k

XDUT vbat 0 ibn run_h run_hb b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb trim_a trim_b dolma_dac

.control
set num_threads=1
dc Vcode 0 63 1

* I(trim_a) - I(trim_b), each the current the DAC sinks from that side (it leaves the source's + node)
let diff = i(vtb) - i(vta)
let span = diff[63] - diff[0]
let lsb = span/63
let steps = diff[1,63] - diff[0,62]
let dnl = abs(steps - lsb)/lsb
let code = vector(64)
let inl = abs(diff - (diff[0] + code*lsb))/lsb

let dac_span_na = span*1e9
let dac_lsb_na = lsb*1e9
let dac_dnl_lsb = vecmax(dnl)
let dac_inl_lsb = vecmax(inl)
echo "dac_span_na = $&dac_span_na"
echo "dac_lsb_na = $&dac_lsb_na"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_inl_lsb = $&dac_inl_lsb"
.endc
.end
