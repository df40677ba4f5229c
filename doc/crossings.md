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

Run on 2026-12-24 on commit dcd2717; `signoff sim` exited 1. Its output, as printed:

```
startup ss_cold_high_rail: vout_avg=1.1984, vout_peak_v=1.2015..1.2015, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.08, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=1.616, settle_us=28.567, trim_code=36
startup ff_hot_low_rail: vout_avg=1.199, vout_peak_v=1.1997, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=1.32, vout_error_mv=0.978, settle_us=28.228, trim_code=33
startup ss_fast_passives: vout_avg=1.1988, vout_peak_v=1.1989..1.1989, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.08, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=1.155, settle_us=28.907, trim_code=36
startup ff_slow_passives: vout_avg=1.1992, vout_peak_v=1.2007..1.2007, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=1.32, vout_error_mv=0.78, settle_us=28.008, trim_code=33
dropout ss_cold_high_rail: vreg=1.2006, vbat_drop=1.362, dropout_mv=173.46
dropout ff_hot_low_rail: vreg=1.1995, vbat_drop=1.3213, dropout_mv=133.77
dropout ss_fast_passives: vreg=1.2009, vbat_drop=1.3626, dropout_mv=173.7
dropout ff_slow_passives: vreg=1.1997, vbat_drop=1.3294, dropout_mv=141.7
load_step ss_cold_high_rail: v_before=1.2015, v_min=1.1082, v_high=1.2006, v_max=2.4373, release_peak_v=2.4373..2.4373, undershoot_mv=93.268, overshoot_mv=1235.8, vout_min_v=1.1082, vout_max_v=2.4373, rebound_ratio=0.49358
load_step ff_hot_low_rail: v_before=1.2, v_min=1.0342, v_high=1.1995, v_max=1.3777, release_peak_v=1.3777, undershoot_mv=165.75, overshoot_mv=177.66, vout_min_v=1.0342, vout_max_v=1.3777, rebound_ratio=2.3742e-06
load_step ss_fast_passives: v_before=1.2022, v_min=1.0963, v_high=1.2009, v_max=1.309, release_peak_v=1.309..1.309, undershoot_mv=105.9, overshoot_mv=106.82, vout_min_v=1.0963, vout_max_v=1.309, rebound_ratio=4.3535e-06
load_step ff_slow_passives: v_before=1.2004, v_min=1.053, v_high=1.1997, v_max=1.3369, release_peak_v=1.3369..1.3369, undershoot_mv=147.41, overshoot_mv=136.53, vout_min_v=1.053, vout_max_v=1.3369, rebound_ratio=-2.3631e-06
startup ss_cold_high_rail vdig_delay=2.5e-05: vout_avg=1.1984, vout_peak_v=1.2014..1.2014, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.08, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=1.614, settle_us=28.589, trim_code=36
startup ff_hot_low_rail vdig_delay=2.5e-05: vout_avg=1.199, vout_peak_v=1.1997..1.1997, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=1.32, vout_error_mv=0.977, settle_us=28.253, trim_code=33
startup ss_fast_passives vdig_delay=2.5e-05: vout_avg=1.1988, vout_peak_v=1.1989..1.1989, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.08, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=1.154, settle_us=28.915, trim_code=36
startup ff_slow_passives vdig_delay=2.5e-05: vout_avg=1.1992, vout_peak_v=1.2006..1.2006, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=1.32, vout_error_mv=0.78, settle_us=28.014, trim_code=33
startup ss_cold_high_rail vdig_on=0: vout_avg=3.1357e-11, vout_peak_v=0.0032432..0.0032432, code_bit5=0.16826, code_bit4=0.16826, code_bit3=0.16826, code_bit2=0.16826, code_bit1=0.16826, code_bit0=0.16826, vout_error_mv=1200, settle_us=160, trim_code=0
startup ff_hot_low_rail vdig_on=0: vout_avg=3.1904e-06, vout_peak_v=0.0040986..0.0040987, code_bit5=-5.5631e-10, code_bit4=-5.5676e-10, code_bit3=-5.5695e-10, code_bit2=-5.5632e-10, code_bit1=-5.5675e-10, code_bit0=-5.5692e-10, vout_error_mv=1200, settle_us=160, trim_code=0
startup ss_fast_passives vdig_on=0: vout_avg=2.662e-12, vout_peak_v=0.00073889..0.00073889, code_bit5=0.17073, code_bit4=0.17073, code_bit3=0.17073, code_bit2=0.17073, code_bit1=0.17073, code_bit0=0.17073, vout_error_mv=1200, settle_us=160, trim_code=0
startup ff_slow_passives vdig_on=0: vout_avg=6.0367e-06, vout_peak_v=0.011798..0.011798, code_bit5=-6.1145e-10, code_bit4=-6.1159e-10, code_bit3=-6.1184e-10, code_bit2=-6.117e-10, code_bit1=-6.1161e-10, code_bit0=-6.1192e-10, vout_error_mv=1200, settle_us=160, trim_code=0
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
load_step ss_cold_high_rail istart=0: v_before=1.2015, v_min=1.0793, v_high=1.2006, v_max=1.2833, release_peak_v=1.2833..1.2833, undershoot_mv=122.22, overshoot_mv=81.798, vout_min_v=1.0793, vout_max_v=1.2996, rebound_ratio=0.81678
load_step ff_hot_low_rail istart=0: v_before=1.2002, v_min=0.97693, v_high=1.1995, v_max=1.3946, release_peak_v=1.3946..1.3946, undershoot_mv=223.25, overshoot_mv=194.4, vout_min_v=0.97693, vout_max_v=1.3946, rebound_ratio=1.7626e-06
load_step ss_fast_passives istart=0: v_before=1.2022, v_min=1.0629, v_high=1.2009, v_max=1.3203, release_peak_v=1.3203..1.3203, undershoot_mv=139.34, overshoot_mv=118.16, vout_min_v=1.0629, vout_max_v=1.3203, rebound_ratio=0.0093829
load_step ff_slow_passives istart=0: v_before=1.2007, v_min=1.0034, v_high=1.1997, v_max=1.351, release_peak_v=1.351, undershoot_mv=197.35, overshoot_mv=150.31, vout_min_v=1.0034, vout_max_v=1.351, rebound_ratio=0.16079
load_step ss_cold_high_rail edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.2015, v_min=0.84584, v_high=3.0056, v_max=3.2964, release_peak_v=3.2964..3.2964, undershoot_mv=355.66, overshoot_mv=2094.9, vout_min_v=0.84584, vout_max_v=3.2964, rebound_ratio=0.12623
load_step ff_hot_low_rail edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.2, v_min=0.86108, v_high=1.1997, v_max=1.4491, release_peak_v=1.4491..1.4491, undershoot_mv=338.92, overshoot_mv=249.07, vout_min_v=0.86108, vout_max_v=1.4491, rebound_ratio=0.12315
load_step ss_fast_passives edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.2022, v_min=0.93906, v_high=1.2015, v_max=1.4021, release_peak_v=1.4021..1.4021, undershoot_mv=263.1, overshoot_mv=199.95, vout_min_v=0.93906, vout_max_v=1.4021, rebound_ratio=0.70171
load_step ff_slow_passives edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.2004, v_min=0.89027, v_high=1.1999, v_max=1.4268, release_peak_v=1.4268..1.4268, undershoot_mv=310.13, overshoot_mv=226.41, vout_min_v=0.89027, vout_max_v=1.4368, rebound_ratio=0.76496
load_step ss_cold_high_rail edge=1e-07 ihigh=0.0001 istart=0: v_before=1.2015, v_min=1.1756, v_high=1.2015, v_max=1.2233, release_peak_v=1.2233..1.2233, undershoot_mv=25.942, overshoot_mv=21.72, vout_min_v=1.1756, vout_max_v=1.2233, rebound_ratio=0.42411
load_step ff_hot_low_rail edge=1e-07 ihigh=0.0001 istart=0: v_before=1.2002, v_min=1.1554, v_high=1.2, v_max=1.2361, release_peak_v=1.2361..1.2361, undershoot_mv=44.802, overshoot_mv=35.953, vout_min_v=1.1554, vout_max_v=1.2361, rebound_ratio=0.0041547
load_step ss_fast_passives edge=1e-07 ihigh=0.0001 istart=0: v_before=1.2022, v_min=1.1729, v_high=1.2022, v_max=1.2268, release_peak_v=1.2268..1.2268, undershoot_mv=29.339, overshoot_mv=24.6, vout_min_v=1.1728, vout_max_v=1.2268, rebound_ratio=0.081523
load_step ff_slow_passives edge=1e-07 ihigh=0.0001 istart=0: v_before=1.2007, v_min=1.1596, v_high=1.2004, v_max=1.234, release_peak_v=1.234..1.234, undershoot_mv=41.123, overshoot_mv=33.243, vout_min_v=1.1596, vout_max_v=1.234, rebound_ratio=0.026438
switches ss_cold_high_rail: r_switch_kohm=0.82673
switches ff_hot_low_rail: r_switch_kohm=0.52183
switches ss_fast_passives: r_switch_kohm=0.82705
switches ff_slow_passives: r_switch_kohm=0.52173
row regulation_tt, met on the schematic: 1.616 mV (at most 12) at ss_cold_high_rail; 4 values from 0.78 to 1.616
row regulation, met on the schematic: 1.616 mV (at most 12) at ss_cold_high_rail; 4 values from 0.78 to 1.616
row startup_peak, met on the schematic: 1.201483 V (at most 1.32) at ss_cold_high_rail; 7 values from 1.1989 to 1.2015
row settle_stretch, met on the schematic: 28.9068 us (at most 100) at ss_fast_passives; 4 values from 28.008 to 28.907
row dropout, met on the schematic: 173.697 mV (at most 250) at ss_fast_passives; 4 values from 133.77 to 173.7
row undershoot, missed on the schematic: 165.75 mV (at most 150) at ff_hot_low_rail; 4 values from 93.268 to 165.75, 1 outside
row startup_vdig_late, met on the schematic: 1.614 mV (at most 12) at ss_cold_high_rail vdig_delay=2.5e-05; 4 values from 0.78 to 1.614
row startup_vdig_late_peak, met on the schematic: 1.201433 V (at most 1.32) at ss_cold_high_rail vdig_delay=2.5e-05; 8 values from 1.1989 to 1.2014
row startup_vdig_absent, met on the schematic: 0.0117976 V (at most 0.1) at ff_slow_passives vdig_on=0; 8 values from 0.00073889 to 0.011798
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
row release_peak, missed on the schematic: 2.437261 V (at most 1.32) at ss_cold_high_rail; 7 values from 1.309 to 2.4373, 5 outside
row step_from_zero_low, missed on the schematic: 0.976933 V (at least 1.08) at ff_hot_low_rail istart=0; 4 values from 0.97693 to 1.0793, 4 outside
row step_from_zero_peak, missed on the schematic: 1.39458 V (at most 1.32) at ff_hot_low_rail istart=0; 4 values from 1.2996 to 1.3946, 3 outside
row fast_edge_low, missed on the schematic: 0.84584 V (at least 1.08) at ss_cold_high_rail edge=2e-08 ihigh=0.005 istart=0.0001; 4 values from 0.84584 to 0.93906, 4 outside
row fast_edge_peak, missed on the schematic: 3.29638 V (at most 1.32) at ss_cold_high_rail edge=2e-08 ihigh=0.005 istart=0.0001; 4 values from 1.4021 to 3.2964, 4 outside
row no_load_step_rebound, missed on the schematic: 0.424107 (at most 0.25) at ss_cold_high_rail edge=1e-07 ihigh=0.0001 istart=0; 4 values from 0.0041547 to 0.42411, 1 outside
row input_switch_resistance, met on the schematic: 0.827052 kOhm (at most 2) at ss_fast_passives; 4 values from 0.52173 to 0.82705
Not a sign-off. Schematic of sg13g2_buf_1, dolma_lvlsh, dolma_latch, sg13g2_inv_1, dolma_ea and 3 more; runs in build/crossings/spec
```
