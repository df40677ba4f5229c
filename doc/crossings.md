# Crossings

Written by `make crossings` (scripts/crossings.py); do not edit by hand. Each block's shortest
bench and the whole start-up bench ran on the schematic (the amplifier's layout where the
configuration gives one) at the crossings of crossings/dolma_crossings.toml:

| corner | devices | rail | temperature | resistors and capacitors | vdig |
|---|---|---|---|---|---|
| ss_cold_high_rail | ss | 3.3 V | -40 C | slow | 1.08 V |
| ff_hot_low_rail | ff | 1.6 V | 85 C | fast | 1.32 V |
| ss_fast_passives | ss | 1.6 V | -40 C | fast | 1.08 V |
| ff_slow_passives | ff | 3.3 V | 85 C | slow | 1.32 V |

Run on 2026-12-24 on commit e7cf160; `signoff sim` exited 1. Its output, as printed:

```
startup ss_cold_high_rail: vout_avg=1.1997, vout_peak_v=1.1998..1.1998, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=0.323, settle_us=30.604, trim_code=32
startup ff_hot_low_rail: vout_avg=1.1991, vout_peak_v=1.1994..1.1994, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=0.915, settle_us=28.715, trim_code=32
startup ss_fast_passives: vout_avg=1.1991, vout_peak_v=1.1993..1.1993, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=0.944, settle_us=32.931, trim_code=32
startup ff_slow_passives: vout_avg=1.2, vout_peak_v=1.2001..1.2001, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=0.028, settle_us=28.301, trim_code=32
dropout ss_cold_high_rail: vreg=1.1991, vbat_drop=1.3604, dropout_mv=173.23
dropout ff_hot_low_rail: vreg=1.1991, vbat_drop=1.32, dropout_mv=132.87
dropout ss_fast_passives: vreg=1.199, vbat_drop=1.3588, dropout_mv=171.74
dropout ff_slow_passives: vreg=1.1995, vbat_drop=1.3288, dropout_mv=141.34
load_step ss_cold_high_rail: v_before=1.1991, v_min=1.1028, v_high=1.1991, v_max=1.2859, release_peak_v=1.2859..1.2859, undershoot_mv=96.336, overshoot_mv=86.804, vout_min_v=1.1028, vout_max_v=1.2859, rebound_ratio=0.11939
load_step ff_hot_low_rail: v_before=1.1992, v_min=1.0273, v_high=1.1991, v_max=1.368, release_peak_v=1.368..1.368, undershoot_mv=172, overshoot_mv=168.73, vout_min_v=1.0272, vout_max_v=1.368, rebound_ratio=-1.8778e-06
load_step ss_fast_passives: v_before=1.1991, v_min=1.0886, v_high=1.199, v_max=1.3054, release_peak_v=1.3054..1.3054, undershoot_mv=110.46, overshoot_mv=106.34, vout_min_v=1.0886, vout_max_v=1.3054, rebound_ratio=0.00047004
load_step ff_slow_passives: v_before=1.2, v_min=1.0468, v_high=1.1995, v_max=1.3415, release_peak_v=1.3415..1.3415, undershoot_mv=153.17, overshoot_mv=141.56, vout_min_v=1.0468, vout_max_v=1.3415, rebound_ratio=1.106e-05
startup ss_cold_high_rail vdig_delay=2.5e-05: vout_avg=1.1991, vout_peak_v=1.1993..1.1993, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=0.89, settle_us=30.604, trim_code=32
startup ff_hot_low_rail vdig_delay=2.5e-05: vout_avg=1.1991, vout_peak_v=1.1994..1.1994, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=0.915, settle_us=28.718, trim_code=32
startup ss_fast_passives vdig_delay=2.5e-05: vout_avg=1.1991, vout_peak_v=1.1993..1.1993, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=0.944, settle_us=32.896, trim_code=32
startup ff_slow_passives vdig_delay=2.5e-05: vout_avg=1.1995, vout_peak_v=1.1997..1.1997, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=0.52, settle_us=28.3, trim_code=32
startup ss_cold_high_rail vdig_on=0: vout_avg=3.8443e-11, vout_peak_v=0.0041011..0.0041011, code_bit5=0.16826, code_bit4=0.16826, code_bit3=0.16826, code_bit2=0.16826, code_bit1=0.16826, code_bit0=0.16826, vout_error_mv=1200, settle_us=160, trim_code=0
startup ff_hot_low_rail vdig_on=0: vout_avg=3.1742e-06, vout_peak_v=0.0048818..0.0048818, code_bit5=-5.5667e-10, code_bit4=-5.5623e-10, code_bit3=-5.566e-10, code_bit2=-5.5666e-10, code_bit1=-5.5665e-10, code_bit0=-5.5701e-10, vout_error_mv=1200, settle_us=160, trim_code=0
startup ss_fast_passives vdig_on=0: vout_avg=1.2328e-11, vout_peak_v=0.00087162..0.00087162, code_bit5=0.17073, code_bit4=0.17073, code_bit3=0.17073, code_bit2=0.17073, code_bit1=0.17073, code_bit0=0.17073, vout_error_mv=1200, settle_us=160, trim_code=0
startup ff_slow_passives vdig_on=0: vout_avg=6.0007e-06, vout_peak_v=0.013611..0.013611, code_bit5=-6.1158e-10, code_bit4=-6.109e-10, code_bit3=-6.1151e-10, code_bit2=-6.1136e-10, code_bit1=-6.1182e-10, code_bit0=-6.1177e-10, vout_error_mv=1200, settle_us=160, trim_code=0
lvlsh ss_cold_high_rail: t_out_rise=1.0692e-09, t_outb_fall=3.2612e-09, t_out_fall=5.088e-09, t_outb_rise=2.8869e-09, i_bat_hi=-1.1546e-10, i_dig_hi=-5.4011e-12, i_bat_lo=-1.1219e-10, i_dig_lo=-8.6411e-12, out_u_v=4.3482e-12, outb_u_v=3.3, i_bat_u=-1.2513e-10, lvlsh_rise_ns=3.2612, lvlsh_fall_ns=5.088, lvlsh_static_na=0.12086, lvlsh_unpowered_out_v=4.3482e-12, lvlsh_unpowered_outb_drop_v=4.4409e-16, lvlsh_unpowered_na=0.12513
lvlsh ff_hot_low_rail: t_out_rise=7.8736e-10, t_outb_fall=8.1803e-09, t_out_fall=8.7286e-09, t_outb_rise=1.2068e-09, i_bat_hi=-2.3411e-10, i_dig_hi=-2.6839e-11, i_bat_lo=-1.4295e-10, i_dig_lo=-1.7935e-11, out_u_v=1.0766e-07, outb_u_v=1.6, i_bat_u=-1.4491e-10, lvlsh_rise_ns=8.1803, lvlsh_fall_ns=8.7286, lvlsh_static_na=0.26095, lvlsh_unpowered_out_v=1.0766e-07, lvlsh_unpowered_outb_drop_v=0, lvlsh_unpowered_na=0.14491
lvlsh ss_fast_passives: t_out_rise=1.2452e-09, t_outb_fall=9.1875e-09, t_out_fall=1.0261e-08, t_outb_rise=2.784e-09, i_bat_hi=-5.8455e-11, i_dig_hi=-5.4011e-12, i_bat_lo=-5.6774e-11, i_dig_lo=-6.0428e-12, out_u_v=3.7825e-12, outb_u_v=1.6, i_bat_u=-6.1201e-11, lvlsh_rise_ns=9.1875, lvlsh_fall_ns=10.261, lvlsh_static_na=0.063856, lvlsh_unpowered_out_v=3.7825e-12, lvlsh_unpowered_outb_drop_v=0, lvlsh_unpowered_na=0.061201
lvlsh ff_slow_passives: t_out_rise=5.2758e-10, t_outb_fall=3.1434e-09, t_out_fall=3.6804e-09, t_outb_rise=1.0084e-09, i_bat_hi=-3.1461e-10, i_dig_hi=-2.6839e-11, i_bat_lo=-2.8461e-10, i_dig_lo=-1.7935e-11, out_u_v=9.43e-08, outb_u_v=3.3, i_bat_u=-2.8722e-10, lvlsh_rise_ns=3.1434, lvlsh_fall_ns=3.6804, lvlsh_static_na=0.34145, lvlsh_unpowered_out_v=9.43e-08, lvlsh_unpowered_outb_drop_v=4.4409e-16, lvlsh_unpowered_na=0.28722
lvlsh ss_cold_high_rail vdd=3.3: t_out_rise=1.0692e-09, t_outb_fall=3.2612e-09, t_out_fall=5.088e-09, t_outb_rise=2.8869e-09, i_bat_hi=-1.1546e-10, i_dig_hi=-5.4011e-12, i_bat_lo=-1.1219e-10, i_dig_lo=-8.6411e-12, out_u_v=4.3482e-12, outb_u_v=3.3, i_bat_u=-1.2513e-10, lvlsh_rise_ns=3.2612, lvlsh_fall_ns=5.088, lvlsh_static_na=0.12086, lvlsh_unpowered_out_v=4.3482e-12, lvlsh_unpowered_outb_drop_v=4.4409e-16, lvlsh_unpowered_na=0.12513
lvlsh ff_hot_low_rail vdd=3.3: t_out_rise=5.0687e-10, t_outb_fall=2.9143e-09, t_out_fall=3.4423e-09, t_outb_rise=9.8543e-10, i_bat_hi=-3.1461e-10, i_dig_hi=-2.6839e-11, i_bat_lo=-2.8461e-10, i_dig_lo=-1.7935e-11, out_u_v=9.43e-08, outb_u_v=3.3, i_bat_u=-2.8721e-10, lvlsh_rise_ns=2.9143, lvlsh_fall_ns=3.4423, lvlsh_static_na=0.34145, lvlsh_unpowered_out_v=9.43e-08, lvlsh_unpowered_outb_drop_v=4.4409e-16, lvlsh_unpowered_na=0.28721
lvlsh ss_fast_passives vdd=3.3: t_out_rise=1.0114e-09, t_outb_fall=3.0194e-09, t_out_fall=4.8401e-09, t_outb_rise=2.8328e-09, i_bat_hi=-1.1546e-10, i_dig_hi=-5.4011e-12, i_bat_lo=-1.1219e-10, i_dig_lo=-8.6411e-12, out_u_v=4.3482e-12, outb_u_v=3.3, i_bat_u=-1.2514e-10, lvlsh_rise_ns=3.0194, lvlsh_fall_ns=4.8401, lvlsh_static_na=0.12086, lvlsh_unpowered_out_v=4.3482e-12, lvlsh_unpowered_outb_drop_v=4.4409e-16, lvlsh_unpowered_na=0.12514
lvlsh ff_slow_passives vdd=3.3: t_out_rise=5.2758e-10, t_outb_fall=3.1434e-09, t_out_fall=3.6804e-09, t_outb_rise=1.0084e-09, i_bat_hi=-3.1461e-10, i_dig_hi=-2.6839e-11, i_bat_lo=-2.8461e-10, i_dig_lo=-1.7935e-11, out_u_v=9.43e-08, outb_u_v=3.3, i_bat_u=-2.8722e-10, lvlsh_rise_ns=3.1434, lvlsh_fall_ns=3.6804, lvlsh_static_na=0.34145, lvlsh_unpowered_out_v=9.43e-08, lvlsh_unpowered_outb_drop_v=4.4409e-16, lvlsh_unpowered_na=0.28722
lvlsh ss_cold_high_rail vdd=1.6: t_out_rise=1.2783e-09, t_outb_fall=9.9621e-09, t_out_fall=1.1024e-08, t_outb_rise=2.8224e-09, i_bat_hi=-5.825e-11, i_dig_hi=-5.4011e-12, i_bat_lo=-5.6769e-11, i_dig_lo=-6.04e-12, out_u_v=3.7825e-12, outb_u_v=1.6, i_bat_u=-6.12e-11, lvlsh_rise_ns=9.9621, lvlsh_fall_ns=11.024, lvlsh_static_na=0.063651, lvlsh_unpowered_out_v=3.7825e-12, lvlsh_unpowered_outb_drop_v=0, lvlsh_unpowered_na=0.0612
lvlsh ff_hot_low_rail vdd=1.6: t_out_rise=7.8736e-10, t_outb_fall=8.1803e-09, t_out_fall=8.7286e-09, t_outb_rise=1.2068e-09, i_bat_hi=-2.3411e-10, i_dig_hi=-2.6839e-11, i_bat_lo=-1.4295e-10, i_dig_lo=-1.7935e-11, out_u_v=1.0766e-07, outb_u_v=1.6, i_bat_u=-1.4491e-10, lvlsh_rise_ns=8.1803, lvlsh_fall_ns=8.7286, lvlsh_static_na=0.26095, lvlsh_unpowered_out_v=1.0766e-07, lvlsh_unpowered_outb_drop_v=0, lvlsh_unpowered_na=0.14491
lvlsh ss_fast_passives vdd=1.6: t_out_rise=1.2452e-09, t_outb_fall=9.1875e-09, t_out_fall=1.0261e-08, t_outb_rise=2.784e-09, i_bat_hi=-5.8455e-11, i_dig_hi=-5.4011e-12, i_bat_lo=-5.6774e-11, i_dig_lo=-6.0428e-12, out_u_v=3.7825e-12, outb_u_v=1.6, i_bat_u=-6.1201e-11, lvlsh_rise_ns=9.1875, lvlsh_fall_ns=10.261, lvlsh_static_na=0.063856, lvlsh_unpowered_out_v=3.7825e-12, lvlsh_unpowered_outb_drop_v=0, lvlsh_unpowered_na=0.061201
lvlsh ff_slow_passives vdd=1.6: t_out_rise=7.9942e-10, t_outb_fall=8.8377e-09, t_out_fall=9.3949e-09, t_outb_rise=1.2225e-09, i_bat_hi=-2.3291e-10, i_dig_hi=-2.6839e-11, i_bat_lo=-1.4296e-10, i_dig_lo=-1.7935e-11, out_u_v=1.0766e-07, outb_u_v=1.6, i_bat_u=-1.4492e-10, lvlsh_rise_ns=8.8377, lvlsh_fall_ns=9.3949, lvlsh_static_na=0.25975, lvlsh_unpowered_out_v=1.0766e-07, lvlsh_unpowered_outb_drop_v=0, lvlsh_unpowered_na=0.14492
latch ss_cold_high_rail: d_early=6.5884e-09..1.08, d_late=6.5884e-09..1.08, t_dec=2.7021e-09..3.9531e-09, q_p=-2.9505e-14..-5.153e-15, q_n=-2.9505e-14..-5.1556e-15, i_bat_eval=-3.1032e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-3.5956e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=3.9531, latch_static_na=0.36496, latch_kickback_fc=29.505
latch ff_hot_low_rail: d_early=7.6198e-07..1.32, d_late=7.6198e-07..1.32, t_dec=1.051e-08..1.4094e-08, q_p=-9.3443e-15..1.5653e-14, q_n=-9.3433e-15..1.5661e-14, i_bat_eval=-3.8653e-10, i_dig_eval=-6.8831e-12, i_bat_rst=-3.3344e-10, i_dig_rst=-6.8831e-12, latch_errors=0, latch_delay_ns=14.094, latch_static_na=0.39341, latch_kickback_fc=15.661
latch ss_fast_passives: d_early=1.269e-08..1.08, d_late=1.269e-08..1.08, t_dec=1.2644e-08..2.4982e-08, q_p=-7.1222e-15..1.1965e-14, q_n=-7.1197e-15..1.1967e-14, i_bat_eval=-1.5042e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-1.9224e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=24.982, latch_static_na=0.19764, latch_kickback_fc=11.967
latch ff_slow_passives: d_early=3.9678e-07..1.32, d_late=3.9678e-07..1.32, t_dec=3.0659e-09..3.9117e-09, q_p=-3.353e-14..-3.4099e-15, q_n=-3.353e-14..-3.4055e-15, i_bat_eval=-7.2477e-10, i_dig_eval=-9.2502e-12, i_bat_rst=-5.8961e-10, i_dig_rst=-9.2502e-12, latch_errors=0, latch_delay_ns=3.9117, latch_static_na=0.73402, latch_kickback_fc=33.53
latch ss_cold_high_rail vdd=3.3: d_early=6.5884e-09..1.08, d_late=6.5884e-09..1.08, t_dec=2.7021e-09..3.9531e-09, q_p=-2.9505e-14..-5.153e-15, q_n=-2.9505e-14..-5.1556e-15, i_bat_eval=-3.1032e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-3.5956e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=3.9531, latch_static_na=0.36496, latch_kickback_fc=29.505
latch ff_hot_low_rail vdd=3.3: d_early=3.9678e-07..1.32, d_late=3.9678e-07..1.32, t_dec=3.0669e-09..3.9218e-09, q_p=-3.3582e-14..-3.4083e-15, q_n=-3.3585e-14..-3.4016e-15, i_bat_eval=-7.2477e-10, i_dig_eval=-9.2502e-12, i_bat_rst=-5.896e-10, i_dig_rst=-9.2502e-12, latch_errors=0, latch_delay_ns=3.9218, latch_static_na=0.73402, latch_kickback_fc=33.585
latch ss_fast_passives vdd=3.3: d_early=6.5884e-09..1.08, d_late=6.5884e-09..1.08, t_dec=2.7058e-09..3.9554e-09, q_p=-2.9551e-14..-5.1523e-15, q_n=-2.9556e-14..-5.1554e-15, i_bat_eval=-3.1032e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-3.5955e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=3.9554, latch_static_na=0.36495, latch_kickback_fc=29.556
latch ff_slow_passives vdd=3.3: d_early=3.9678e-07..1.32, d_late=3.9678e-07..1.32, t_dec=3.0659e-09..3.9117e-09, q_p=-3.353e-14..-3.4099e-15, q_n=-3.353e-14..-3.4055e-15, i_bat_eval=-7.2477e-10, i_dig_eval=-9.2502e-12, i_bat_rst=-5.8961e-10, i_dig_rst=-9.2502e-12, latch_errors=0, latch_delay_ns=3.9117, latch_static_na=0.73402, latch_kickback_fc=33.53
latch ss_cold_high_rail vdd=1.6: d_early=1.269e-08..1.08, d_late=1.269e-08..1.08, t_dec=1.2638e-08..2.4932e-08, q_p=-7.1159e-15..1.197e-14, q_n=-7.1172e-15..1.1955e-14, i_bat_eval=-1.5042e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-1.9223e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=24.932, latch_static_na=0.19763, latch_kickback_fc=11.97
latch ff_hot_low_rail vdd=1.6: d_early=7.6198e-07..1.32, d_late=7.6198e-07..1.32, t_dec=1.051e-08..1.4094e-08, q_p=-9.3443e-15..1.5653e-14, q_n=-9.3433e-15..1.5661e-14, i_bat_eval=-3.8653e-10, i_dig_eval=-6.8831e-12, i_bat_rst=-3.3344e-10, i_dig_rst=-6.8831e-12, latch_errors=0, latch_delay_ns=14.094, latch_static_na=0.39341, latch_kickback_fc=15.661
latch ss_fast_passives vdd=1.6: d_early=1.269e-08..1.08, d_late=1.269e-08..1.08, t_dec=1.2644e-08..2.4982e-08, q_p=-7.1222e-15..1.1965e-14, q_n=-7.1197e-15..1.1967e-14, i_bat_eval=-1.5042e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-1.9224e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=24.982, latch_static_na=0.19764, latch_kickback_fc=11.967
latch ff_slow_passives vdd=1.6: d_early=7.6198e-07..1.32, d_late=7.6198e-07..1.32, t_dec=1.0515e-08..1.4102e-08, q_p=-9.343e-15..1.5656e-14, q_n=-9.3449e-15..1.5661e-14, i_bat_eval=-3.8653e-10, i_dig_eval=-6.8831e-12, i_bat_rst=-3.3347e-10, i_dig_rst=-6.8831e-12, latch_errors=0, latch_delay_ns=14.102, latch_static_na=0.39341, latch_kickback_fc=15.661
load_step ss_cold_high_rail vdd=3.3: v_before=1.1991, v_min=1.1028, v_high=1.1991, v_max=1.2859, release_peak_v=1.2859..1.2859, undershoot_mv=96.336, overshoot_mv=86.804, vout_min_v=1.1028, vout_max_v=1.2859, rebound_ratio=0.11939
load_step ff_hot_low_rail vdd=3.3: v_before=1.1998, v_min=1.0345, v_high=1.1993, v_max=1.3569, release_peak_v=1.3569, undershoot_mv=165.31, overshoot_mv=157.04, vout_min_v=1.0345, vout_max_v=1.3569, rebound_ratio=0.0029577
load_step ss_fast_passives vdd=3.3: v_before=1.1991, v_min=1.0949, v_high=1.1991, v_max=1.2946, release_peak_v=1.2946..1.2946, undershoot_mv=104.16, overshoot_mv=95.51, vout_min_v=1.0949, vout_max_v=1.2946, rebound_ratio=0.00013132
load_step ff_slow_passives vdd=3.3: v_before=1.2, v_min=1.0468, v_high=1.1995, v_max=1.3415, release_peak_v=1.3415..1.3415, undershoot_mv=153.17, overshoot_mv=141.56, vout_min_v=1.0468, vout_max_v=1.3415, rebound_ratio=1.106e-05
load_step ss_cold_high_rail istart=0: v_before=1.1991, v_min=1.075, v_high=1.1991, v_max=1.2959, release_peak_v=1.2959..1.2959, undershoot_mv=124.17, overshoot_mv=96.783, vout_min_v=1.075, vout_max_v=1.2959, rebound_ratio=0.41846
load_step ff_hot_low_rail istart=0: v_before=1.1994, v_min=0.97065, v_high=1.1991, v_max=1.3829, release_peak_v=1.3829, undershoot_mv=228.75, overshoot_mv=183.51, vout_min_v=0.97065, vout_max_v=1.3829, rebound_ratio=-1.4703e-06
load_step ss_fast_passives istart=0: v_before=1.1991, v_min=1.0562, v_high=1.199, v_max=1.3167, release_peak_v=1.3167..1.3167, undershoot_mv=142.9, overshoot_mv=117.64, vout_min_v=1.0562, vout_max_v=1.3167, rebound_ratio=0.00046467
load_step ff_slow_passives istart=0: v_before=1.2002, v_min=0.99863, v_high=1.1995, v_max=1.3554, release_peak_v=1.3554..1.3554, undershoot_mv=201.58, overshoot_mv=155.17, vout_min_v=0.99863, vout_max_v=1.3554, rebound_ratio=8.5461e-06
load_step ss_cold_high_rail edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1991, v_min=0.95808, v_high=1.1991, v_max=1.394, release_peak_v=1.394..1.394, undershoot_mv=241.01, overshoot_mv=194.94, vout_min_v=0.95808, vout_max_v=1.4775, rebound_ratio=1.1551
load_step ff_hot_low_rail edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1992, v_min=0.85761, v_high=1.1991, v_max=1.4559, release_peak_v=1.4559..1.4559, undershoot_mv=341.64, overshoot_mv=256.68, vout_min_v=0.85761, vout_max_v=1.4559, rebound_ratio=-1.2107e-07
load_step ss_fast_passives edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1991, v_min=0.93389, v_high=1.1991, v_max=1.4112, release_peak_v=1.4112, undershoot_mv=265.2, overshoot_mv=212.15, vout_min_v=0.93389, vout_max_v=1.4112, rebound_ratio=0.49903
load_step ff_slow_passives edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.2, v_min=0.8879, v_high=1.1996, v_max=1.4402, release_peak_v=1.4402..1.4402, undershoot_mv=312.06, overshoot_mv=240.27, vout_min_v=0.8879, vout_max_v=1.4402, rebound_ratio=0.49914
load_step ss_cold_high_rail edge=1e-07 ihigh=0.0001 istart=0: v_before=1.1991, v_min=1.1736, v_high=1.1991, v_max=1.2207, release_peak_v=1.2207, undershoot_mv=25.559, overshoot_mv=21.618, vout_min_v=1.1736, vout_max_v=1.2207, rebound_ratio=0.22374
load_step ff_hot_low_rail edge=1e-07 ihigh=0.0001 istart=0: v_before=1.1994, v_min=1.1565, v_high=1.1992, v_max=1.2337, release_peak_v=1.2337, undershoot_mv=42.87, overshoot_mv=34.261, vout_min_v=1.1565, vout_max_v=1.2337, rebound_ratio=-3.9908e-06
load_step ss_fast_passives edge=1e-07 ihigh=0.0001 istart=0: v_before=1.1991, v_min=1.1706, v_high=1.1991, v_max=1.2227, release_peak_v=1.2227..1.2227, undershoot_mv=28.55, overshoot_mv=23.642, vout_min_v=1.1705, vout_max_v=1.2227, rebound_ratio=0.041099
load_step ff_slow_passives edge=1e-07 ihigh=0.0001 istart=0: v_before=1.2002, v_min=1.1603, v_high=1.2, v_max=1.2322, release_peak_v=1.2322..1.2322, undershoot_mv=39.916, overshoot_mv=32.012, vout_min_v=1.1603, vout_max_v=1.2322, rebound_ratio=0.0064326
switches ss_cold_high_rail: r_switch_kohm=0.82694
switches ff_hot_low_rail: r_switch_kohm=0.52191
switches ss_fast_passives: r_switch_kohm=0.82732
switches ff_slow_passives: r_switch_kohm=0.5218
row regulation_tt, met on the schematic: 0.944 mV (at most 12) at ss_fast_passives; 4 values from 0.028 to 0.944
row regulation, met on the schematic: 0.944 mV (at most 12) at ss_fast_passives; 4 values from 0.028 to 0.944
row startup_peak, met on the schematic: 1.200073 V (at most 1.32) at ff_slow_passives; 8 values from 1.1993 to 1.2001
row settle_stretch, met on the schematic: 32.9315 us (at most 100) at ss_fast_passives; 4 values from 28.301 to 32.931
row dropout, met on the schematic: 173.231 mV (at most 250) at ss_cold_high_rail; 4 values from 132.87 to 173.23
row undershoot, missed on the schematic: 171.997 mV (at most 150) at ff_hot_low_rail; 4 values from 96.336 to 172, 2 outside
row startup_vdig_late, met on the schematic: 0.944 mV (at most 12) at ss_fast_passives vdig_delay=2.5e-05; 4 values from 0.52 to 0.944
row startup_vdig_late_peak, met on the schematic: 1.19967 V (at most 1.32) at ff_slow_passives vdig_delay=2.5e-05; 8 values from 1.1993 to 1.1997
row startup_vdig_absent, met on the schematic: 0.01361074 V (at most 0.1) at ff_slow_passives vdig_on=0; 8 values from 0.00087162 to 0.013611
row lvlsh_rise, met on the schematic: 9.187506 ns (at most 30) at ss_fast_passives; 4 values from 3.1434 to 9.1875
row lvlsh_fall, met on the schematic: 10.26071 ns (at most 30) at ss_fast_passives; 4 values from 3.6804 to 10.261
row lvlsh_cold_high_rail, met on the schematic: 5.088012 ns (at most 30) at ss_cold_high_rail vdd=3.3; 4 values from 3.4423 to 5.088
row lvlsh_cold_high_rail_rise, met on the schematic: 3.261231 ns (at most 30) at ss_cold_high_rail vdd=3.3; 4 values from 2.9143 to 3.2612
row lvlsh_hot_low_rail, met on the schematic: 11.0236 ns (at most 30) at ss_cold_high_rail vdd=1.6; 4 values from 8.7286 to 11.024
row lvlsh_static, met on the schematic: 0.3414535 nA (at most 2) at ff_slow_passives; 4 values from 0.063856 to 0.34145
row lvlsh_unpowered, met on the schematic: 1.076577e-07 V (at most 0.1) at ff_hot_low_rail; 4 values from 3.7825e-12 to 1.0766e-07
row latch_decisions, met on the schematic: 0 (at most 0) at ss_cold_high_rail; 4 values from 0 to 0
row latch_cold_high_rail, met on the schematic: 0 (at most 0) at ss_cold_high_rail vdd=3.3; 4 values from 0 to 0
row latch_hot_low_rail, met on the schematic: 0 (at most 0) at ss_cold_high_rail vdd=1.6; 4 values from 0 to 0
row latch_delay, met on the schematic: 24.98222 ns (at most 100) at ss_fast_passives; 4 values from 3.9117 to 24.982
row latch_static, met on the schematic: 0.7340197 nA (at most 2) at ff_slow_passives; 4 values from 0.19764 to 0.73402
row latch_kickback, met on the schematic: 33.53002 fC (at most 50) at ff_slow_passives; 4 values from 11.967 to 33.53
row release_peak, missed on the schematic: 1.36798 V (at most 1.32) at ff_hot_low_rail; 8 values from 1.2859 to 1.368, 4 outside
row release_cold_high_rail, missed on the schematic: 1.35686 V (at most 1.32) at ff_hot_low_rail vdd=3.3; 7 values from 1.2859 to 1.3569, 3 outside
row step_from_zero_low, missed on the schematic: 0.970653 V (at least 1.08) at ff_hot_low_rail istart=0; 4 values from 0.97065 to 1.075, 4 outside
row step_from_zero_peak, missed on the schematic: 1.38291 V (at most 1.32) at ff_hot_low_rail istart=0; 4 values from 1.2959 to 1.3829, 2 outside
row fast_edge_low, missed on the schematic: 0.857611 V (at least 1.08) at ff_hot_low_rail edge=2e-08 ihigh=0.005 istart=0.0001; 4 values from 0.85761 to 0.95808, 4 outside
row fast_edge_peak, missed on the schematic: 1.47747 V (at most 1.32) at ss_cold_high_rail edge=2e-08 ihigh=0.005 istart=0.0001; 4 values from 1.4112 to 1.4775, 4 outside
row no_load_step_rebound, met on the schematic: 0.223736 (at most 0.25) at ss_cold_high_rail edge=1e-07 ihigh=0.0001 istart=0; 4 values from -3.9908e-06 to 0.22374
row input_switch_resistance, met: 0.827315 kOhm (at most 2) at ss_fast_passives; 4 values from 0.5218 to 0.82732
Not a sign-off. Schematic of sg13g2_buf_1, dolma_lvlsh, dolma_latch, sg13g2_inv_1, dolma_pass and 2 more; runs in build/crossings/spec
```
