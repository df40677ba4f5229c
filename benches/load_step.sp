* load_step: 0.1 to 20 mA with a 1 us edge, 200 pF; undershoot below the 0.1 mA level
.include $ROOT/spice/dolma.spice
.param vbat_ac=0 vref_ac=0 vbat_sweep=0
.include $ROOT/benches/core.inc
Iload vout 0 pwl(0 0.1m 5u 0.1m 6u 20m 30u 20m 31u 0.1m)
.control
set num_threads=1
tran 5n 45u 0 20n
meas tran v_before avg v(vout) from=3u to=5u
meas tran v_min min v(vout) from=5u to=30u
meas tran v_max max v(vout) from=30u to=45u
let undershoot_mv = 1000*(v_before - v_min)
let overshoot_mv = 1000*(v_max - v_before)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
