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

Run on 2026-12-25 on commit cacc9a2; `signoff sim` exited 1. Its output, as printed:

```
startup ss_cold_high_rail: vout_avg=1.1991, vout_peak_v=1.1992..1.1992, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=0.896, settle_us=37.404, trim_code=32, pgood_us=50.503, pgood_error_mv=0.90975
startup ff_hot_low_rail: vout_avg=1.1989, vout_peak_v=1.1992, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=1.099, settle_us=29.904, trim_code=32, pgood_us=50.503, pgood_error_mv=1.1317
startup ss_fast_passives: vout_avg=1.1988, vout_peak_v=1.199..1.199, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=1.176, settle_us=31.526, trim_code=32, pgood_us=50.503, pgood_error_mv=1.1922
startup ff_slow_passives: vout_avg=1.1993, vout_peak_v=1.1995..1.1996, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=0.678, settle_us=34.052, trim_code=32, pgood_us=50.503, pgood_error_mv=0.71695
dropout ss_cold_high_rail: vreg=1.1991, vbat_drop=1.3605, dropout_mv=173.35
dropout ff_hot_low_rail: vreg=1.1989, vbat_drop=1.3197, dropout_mv=132.72
dropout ss_fast_passives: vreg=1.1988, vbat_drop=1.3589, dropout_mv=172.01
dropout ff_slow_passives: vreg=1.1993, vbat_drop=1.3263, dropout_mv=139.01
load_step ss_cold_high_rail: v_before=1.1991, v_min=1.1151, v_high=1.1991, v_max=1.2781, release_peak_v=1.2781..1.2781, undershoot_mv=83.958, overshoot_mv=79.023, vout_min_v=1.1151, vout_max_v=1.2781, rebound_ratio=-7.6918e-07
load_step ff_hot_low_rail: v_before=1.1989, v_min=1.0505, v_high=1.1989, v_max=1.3566, release_peak_v=1.3566..1.3566, undershoot_mv=148.42, overshoot_mv=157.65, vout_min_v=1.0505, vout_max_v=1.3566, rebound_ratio=1.591e-05
load_step ss_fast_passives: v_before=1.1987, v_min=1.1024, v_high=1.1988, v_max=1.2981, release_peak_v=1.2981..1.2981, undershoot_mv=96.26, overshoot_mv=99.393, vout_min_v=1.1024, vout_max_v=1.2981, rebound_ratio=4.1475e-06
load_step ff_slow_passives: v_before=1.1996, v_min=1.071, v_high=1.1993, v_max=1.3253, release_peak_v=1.3253..1.3253, undershoot_mv=128.64, overshoot_mv=125.68, vout_min_v=1.071, vout_max_v=1.3253, rebound_ratio=0.0024145
startup ss_cold_high_rail vdig_delay=2.5e-05: vout_avg=1.1991, vout_peak_v=1.1992..1.1992, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=0.9, settle_us=37.404, trim_code=32, pgood_us=50.503, pgood_error_mv=0.91061
startup ff_hot_low_rail vdig_delay=2.5e-05: vout_avg=1.1989, vout_peak_v=1.1992..1.1992, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=1.1, settle_us=29.904, trim_code=32, pgood_us=50.503, pgood_error_mv=1.1324
startup ss_fast_passives vdig_delay=2.5e-05: vout_avg=1.1988, vout_peak_v=1.199..1.199, code_bit5=1.08, code_bit4=1.1593e-09, code_bit3=1.1593e-09, code_bit2=1.1593e-09, code_bit1=1.1593e-09, code_bit0=1.1593e-09, vout_error_mv=1.177, settle_us=31.527, trim_code=32, pgood_us=50.503, pgood_error_mv=1.1926
startup ff_slow_passives vdig_delay=2.5e-05: vout_avg=1.1993, vout_peak_v=1.1995..1.1995, code_bit5=1.32, code_bit4=4.5511e-06, code_bit3=4.5511e-06, code_bit2=4.5511e-06, code_bit1=4.5511e-06, code_bit0=4.5511e-06, vout_error_mv=0.684, settle_us=34.052, trim_code=32, pgood_us=50.503, pgood_error_mv=0.71945
startup ss_cold_high_rail vdig_on=0: vout_avg=4.062e-11, vout_peak_v=0.0035904..0.0035904, code_bit5=0.16826, code_bit4=0.16826, code_bit3=0.16826, code_bit2=0.16826, code_bit1=0.16826, code_bit0=0.16826, vout_error_mv=1200, settle_us=160, trim_code=0, pgood_us=160, pgood_error_mv=1000
startup ff_hot_low_rail vdig_on=0: vout_avg=3.1582e-06, vout_peak_v=0.0041316..0.0041316, code_bit5=-5.5657e-10, code_bit4=-5.5643e-10, code_bit3=-5.5625e-10, code_bit2=-5.5699e-10, code_bit1=-5.5676e-10, code_bit0=-5.5681e-10, vout_error_mv=1200, settle_us=160, trim_code=0, pgood_us=160, pgood_error_mv=1000
startup ss_fast_passives vdig_on=0: vout_avg=2.9148e-12, vout_peak_v=0.00080581..0.00080581, code_bit5=0.17073, code_bit4=0.17073, code_bit3=0.17073, code_bit2=0.17073, code_bit1=0.17073, code_bit0=0.17073, vout_error_mv=1200, settle_us=160, trim_code=0, pgood_us=160, pgood_error_mv=1000
startup ff_slow_passives vdig_on=0: vout_avg=5.9701e-06, vout_peak_v=0.0118..0.0118, code_bit5=-6.1162e-10, code_bit4=-6.1123e-10, code_bit3=-6.1154e-10, code_bit2=-6.118e-10, code_bit1=-6.1195e-10, code_bit0=-6.1155e-10, vout_error_mv=1200, settle_us=160, trim_code=0, pgood_us=160, pgood_error_mv=1000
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
latch ss_cold_high_rail: d_early=6.5884e-09..1.08, d_late=6.5884e-09..1.08, t_dec=5.3267e-09..7.0149e-09, q_p=6.8901e-15..1.5928e-14, q_n=6.8888e-15..1.5922e-14, i_bat_eval=-3.9533e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-4.4185e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=7.0149, latch_static_na=0.44725, latch_kickback_fc=15.928
latch ff_hot_low_rail: d_early=7.6198e-07..1.32, d_late=7.6198e-07..1.32, t_dec=1.033e-08..2.2866e-08, q_p=4.1672e-15..1.7941e-14, q_n=4.1672e-15..1.7933e-14, i_bat_eval=-4.7331e-10, i_dig_eval=-6.8831e-12, i_bat_rst=-4.0481e-10, i_dig_rst=-6.8831e-12, latch_errors=0, latch_delay_ns=22.866, latch_static_na=0.4802, latch_kickback_fc=17.941
latch ss_fast_passives: d_early=1.269e-08..1.08, d_late=1.269e-08..1.08, t_dec=1.1198e-08..2.3188e-08, q_p=3.4696e-15..1.2437e-14, q_n=3.4659e-15..1.2427e-14, i_bat_eval=-1.9176e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-2.2496e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=23.188, latch_static_na=0.23036, latch_kickback_fc=12.437
latch ff_slow_passives: d_early=3.9678e-07..1.32, d_late=3.9678e-07..1.32, t_dec=7.1615e-09..9.0726e-09, q_p=7.662e-15..2.1834e-14, q_n=7.6625e-15..2.183e-14, i_bat_eval=-8.8152e-10, i_dig_eval=-9.2502e-12, i_bat_rst=-7.4975e-10, i_dig_rst=-9.2502e-12, latch_errors=0, latch_delay_ns=9.0725, latch_static_na=0.89077, latch_kickback_fc=21.834
latch ss_cold_high_rail vdd=3.3: d_early=6.5884e-09..1.08, d_late=6.5884e-09..1.08, t_dec=5.3267e-09..7.0149e-09, q_p=6.8901e-15..1.5928e-14, q_n=6.8888e-15..1.5922e-14, i_bat_eval=-3.9533e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-4.4185e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=7.0149, latch_static_na=0.44725, latch_kickback_fc=15.928
latch ff_hot_low_rail vdd=3.3: d_early=3.9678e-07..1.32, d_late=3.9678e-07..1.32, t_dec=7.1616e-09..8.8696e-09, q_p=7.6925e-15..2.1841e-14, q_n=7.689e-15..2.1839e-14, i_bat_eval=-8.8152e-10, i_dig_eval=-9.2502e-12, i_bat_rst=-7.4973e-10, i_dig_rst=-9.2502e-12, latch_errors=0, latch_delay_ns=8.8696, latch_static_na=0.89077, latch_kickback_fc=21.841
latch ss_fast_passives vdd=3.3: d_early=6.5884e-09..1.08, d_late=6.5884e-09..1.08, t_dec=5.315e-09..7.0294e-09, q_p=6.8757e-15..1.593e-14, q_n=6.8821e-15..1.5924e-14, i_bat_eval=-3.9533e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-4.4185e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=7.0294, latch_static_na=0.44725, latch_kickback_fc=15.93
latch ff_slow_passives vdd=3.3: d_early=3.9678e-07..1.32, d_late=3.9678e-07..1.32, t_dec=7.1615e-09..9.0726e-09, q_p=7.662e-15..2.1834e-14, q_n=7.6625e-15..2.183e-14, i_bat_eval=-8.8152e-10, i_dig_eval=-9.2502e-12, i_bat_rst=-7.4975e-10, i_dig_rst=-9.2502e-12, latch_errors=0, latch_delay_ns=9.0725, latch_static_na=0.89077, latch_kickback_fc=21.834
latch ss_cold_high_rail vdd=1.6: d_early=1.269e-08..1.08, d_late=1.269e-08..1.08, t_dec=1.1241e-08..2.3179e-08, q_p=3.4679e-15..1.2443e-14, q_n=3.4687e-15..1.2432e-14, i_bat_eval=-1.9176e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-2.2496e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=23.179, latch_static_na=0.23036, latch_kickback_fc=12.443
latch ff_hot_low_rail vdd=1.6: d_early=7.6198e-07..1.32, d_late=7.6198e-07..1.32, t_dec=1.033e-08..2.2866e-08, q_p=4.1672e-15..1.7941e-14, q_n=4.1672e-15..1.7933e-14, i_bat_eval=-4.7331e-10, i_dig_eval=-6.8831e-12, i_bat_rst=-4.0481e-10, i_dig_rst=-6.8831e-12, latch_errors=0, latch_delay_ns=22.866, latch_static_na=0.4802, latch_kickback_fc=17.941
latch ss_fast_passives vdd=1.6: d_early=1.269e-08..1.08, d_late=1.269e-08..1.08, t_dec=1.1198e-08..2.3188e-08, q_p=3.4696e-15..1.2437e-14, q_n=3.4659e-15..1.2427e-14, i_bat_eval=-1.9176e-10, i_dig_eval=-5.4011e-12, i_bat_rst=-2.2496e-10, i_dig_rst=-5.4011e-12, latch_errors=0, latch_delay_ns=23.188, latch_static_na=0.23036, latch_kickback_fc=12.437
latch ff_slow_passives vdd=1.6: d_early=7.6198e-07..1.32, d_late=7.6198e-07..1.32, t_dec=1.0328e-08..2.2972e-08, q_p=4.1735e-15..1.794e-14, q_n=4.1727e-15..1.7938e-14, i_bat_eval=-4.7331e-10, i_dig_eval=-6.8831e-12, i_bat_rst=-4.0483e-10, i_dig_rst=-6.8831e-12, latch_errors=0, latch_delay_ns=22.972, latch_static_na=0.4802, latch_kickback_fc=17.94
load_step ss_cold_high_rail vdd=3.3: v_before=1.1991, v_min=1.1151, v_high=1.1991, v_max=1.2781, release_peak_v=1.2781..1.2781, undershoot_mv=83.958, overshoot_mv=79.023, vout_min_v=1.1151, vout_max_v=1.2781, rebound_ratio=-7.6918e-07
load_step ff_hot_low_rail vdd=3.3: v_before=1.1995, v_min=1.057, v_high=1.1992, v_max=1.3456, release_peak_v=1.3456..1.3457, undershoot_mv=142.47, overshoot_mv=146.15, vout_min_v=1.057, vout_max_v=1.3457, rebound_ratio=0.0021658
load_step ss_fast_passives vdd=3.3: v_before=1.1989, v_min=1.1082, v_high=1.199, v_max=1.2912, release_peak_v=1.2912..1.2912, undershoot_mv=90.776, overshoot_mv=92.29, vout_min_v=1.1081, vout_max_v=1.2912, rebound_ratio=1.7179e-05
load_step ff_slow_passives vdd=3.3: v_before=1.1996, v_min=1.071, v_high=1.1993, v_max=1.3253, release_peak_v=1.3253..1.3253, undershoot_mv=128.64, overshoot_mv=125.68, vout_min_v=1.071, vout_max_v=1.3253, rebound_ratio=0.0024145
load_step ss_cold_high_rail istart=0: v_before=1.1991, v_min=1.0917, v_high=1.1991, v_max=1.2855, release_peak_v=1.2855..1.2855, undershoot_mv=107.43, overshoot_mv=86.465, vout_min_v=1.0917, vout_max_v=1.2855, rebound_ratio=3.0505e-06
load_step ff_hot_low_rail istart=0: v_before=1.199, v_min=1.0093, v_high=1.1989, v_max=1.3698, release_peak_v=1.3698..1.3698, undershoot_mv=189.71, overshoot_mv=170.76, vout_min_v=1.0093, vout_max_v=1.3698, rebound_ratio=0.00068694
load_step ss_fast_passives istart=0: v_before=1.1987, v_min=1.0773, v_high=1.1988, v_max=1.3072, release_peak_v=1.3072..1.3072, undershoot_mv=121.39, overshoot_mv=108.48, vout_min_v=1.0773, vout_max_v=1.3072, rebound_ratio=8.9684e-07
load_step ff_slow_passives istart=0: v_before=1.1998, v_min=1.0342, v_high=1.1993, v_max=1.3357, release_peak_v=1.3357..1.3357, undershoot_mv=165.63, overshoot_mv=135.86, vout_min_v=1.0342, vout_max_v=1.3357, rebound_ratio=8.7997e-06
load_step ss_cold_high_rail edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1991, v_min=0.9758, v_high=1.1991, v_max=1.3638, release_peak_v=1.3638..1.3638, undershoot_mv=223.27, overshoot_mv=164.77, vout_min_v=0.9758, vout_max_v=1.3638, rebound_ratio=0.45322
load_step ff_hot_low_rail edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1989, v_min=0.87858, v_high=1.1989, v_max=1.4387, release_peak_v=1.4387..1.4387, undershoot_mv=320.34, overshoot_mv=239.81, vout_min_v=0.87858, vout_max_v=1.4387, rebound_ratio=9.3133e-06
load_step ss_fast_passives edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1987, v_min=0.94417, v_high=1.1988, v_max=1.3928, release_peak_v=1.3928..1.3928, undershoot_mv=254.54, overshoot_mv=194.07, vout_min_v=0.94417, vout_max_v=1.3928, rebound_ratio=5.2831e-06
load_step ff_slow_passives edge=2e-08 ihigh=0.005 istart=0.0001: v_before=1.1996, v_min=0.91532, v_high=1.1993, v_max=1.4054, release_peak_v=1.4054..1.4054, undershoot_mv=284.32, overshoot_mv=205.75, vout_min_v=0.91531, vout_max_v=1.4054, rebound_ratio=0.18794
load_step ss_cold_high_rail edge=1e-07 ihigh=0.0001 istart=0: v_before=1.1991, v_min=1.1724, v_high=1.1991, v_max=1.2205, release_peak_v=1.2205..1.2205, undershoot_mv=26.733, overshoot_mv=21.408, vout_min_v=1.1724, vout_max_v=1.2205, rebound_ratio=2.0845e-05
load_step ff_hot_low_rail edge=1e-07 ihigh=0.0001 istart=0: v_before=1.199, v_min=1.1572, v_high=1.1989, v_max=1.2327, release_peak_v=1.2327..1.2327, undershoot_mv=41.88, overshoot_mv=33.667, vout_min_v=1.1572, vout_max_v=1.2327, rebound_ratio=0.0029511
load_step ss_fast_passives edge=1e-07 ihigh=0.0001 istart=0: v_before=1.1987, v_min=1.17, v_high=1.1987, v_max=1.222, release_peak_v=1.222..1.222, undershoot_mv=28.716, overshoot_mv=23.26, vout_min_v=1.17, vout_max_v=1.222, rebound_ratio=3.5614e-06
load_step ff_slow_passives edge=1e-07 ihigh=0.0001 istart=0: v_before=1.1998, v_min=1.1598, v_high=1.1996, v_max=1.2308, release_peak_v=1.2308..1.2308, undershoot_mv=40.032, overshoot_mv=30.977, vout_min_v=1.1598, vout_max_v=1.2308, rebound_ratio=0.0053343
load_step ss_cold_high_rail edge=2e-08 ihigh=0.0002 istart=0: v_before=1.1991, v_min=1.1566, v_high=1.1991, v_max=1.2327, release_peak_v=1.2327..1.2327, undershoot_mv=42.453, overshoot_mv=33.6, vout_min_v=1.1498, vout_max_v=1.2327, rebound_ratio=0.00054632
load_step ss_cold_high_rail edge=2e-08 ihigh=0.0002 istart=0.0001: v_before=1.1991, v_min=1.1826, v_high=1.1991, v_max=1.2146, release_peak_v=1.2146..1.2146, undershoot_mv=16.518, overshoot_mv=15.566, vout_min_v=1.1825, vout_max_v=1.2146, rebound_ratio=0.00042691
load_step ss_cold_high_rail edge=2e-08 ihigh=0.0005 istart=0: v_before=1.1991, v_min=1.1254, v_high=1.1991, v_max=1.2551, release_peak_v=1.2551..1.2551, undershoot_mv=73.635, overshoot_mv=56.019, vout_min_v=1.077, vout_max_v=1.2551, rebound_ratio=0.22892
load_step ss_cold_high_rail edge=2e-08 ihigh=0.0005 istart=0.0001: v_before=1.1991, v_min=1.1515, v_high=1.1991, v_max=1.2402, release_peak_v=1.2402..1.2402, undershoot_mv=47.607, overshoot_mv=41.15, vout_min_v=1.1515, vout_max_v=1.2402, rebound_ratio=0.075611
load_step ss_cold_high_rail edge=5e-08 ihigh=0.0002 istart=0: v_before=1.1991, v_min=1.1571, v_high=1.1991, v_max=1.2321, release_peak_v=1.2321, undershoot_mv=41.985, overshoot_mv=33.026, vout_min_v=1.1522, vout_max_v=1.2321, rebound_ratio=-4.9791e-06
load_step ss_cold_high_rail edge=5e-08 ihigh=0.0002 istart=0.0001: v_before=1.1991, v_min=1.1828, v_high=1.1991, v_max=1.2144, release_peak_v=1.2144..1.2144, undershoot_mv=16.305, overshoot_mv=15.299, vout_min_v=1.1828, vout_max_v=1.2144, rebound_ratio=3.5764e-05
load_step ss_cold_high_rail edge=5e-08 ihigh=0.0005 istart=0: v_before=1.1991, v_min=1.1274, v_high=1.1991, v_max=1.2537, release_peak_v=1.2537..1.2537, undershoot_mv=71.672, overshoot_mv=54.582, vout_min_v=1.0775, vout_max_v=1.2537, rebound_ratio=0.16914
load_step ss_cold_high_rail edge=5e-08 ihigh=0.0005 istart=0.0001: v_before=1.1991, v_min=1.1533, v_high=1.1991, v_max=1.2386, release_peak_v=1.2386..1.2386, undershoot_mv=45.799, overshoot_mv=39.557, vout_min_v=1.1533, vout_max_v=1.2386, rebound_ratio=0.026156
load_step ff_hot_low_rail edge=2e-08 ihigh=0.0002 istart=0: v_before=1.199, v_min=1.1281, v_high=1.1989, v_max=1.2502, release_peak_v=1.2502..1.2502, undershoot_mv=70.907, overshoot_mv=51.125, vout_min_v=1.1281, vout_max_v=1.2502, rebound_ratio=6.0256e-05
load_step ff_hot_low_rail edge=2e-08 ihigh=0.0002 istart=0.0001: v_before=1.1989, v_min=1.1749, v_high=1.1989, v_max=1.2211, release_peak_v=1.2211..1.2211, undershoot_mv=24.003, overshoot_mv=22.175, vout_min_v=1.1749, vout_max_v=1.2211, rebound_ratio=5.2323e-05
load_step ff_hot_low_rail edge=2e-08 ihigh=0.0005 istart=0: v_before=1.199, v_min=1.0791, v_high=1.1989, v_max=1.2793, release_peak_v=1.2793..1.2793, undershoot_mv=119.9, overshoot_mv=80.281, vout_min_v=1.0792, vout_max_v=1.2793, rebound_ratio=2.647e-05
load_step ff_hot_low_rail edge=2e-08 ihigh=0.0005 istart=0.0001: v_before=1.1989, v_min=1.1257, v_high=1.1989, v_max=1.2586, release_peak_v=1.2586..1.2586, undershoot_mv=73.211, overshoot_mv=59.678, vout_min_v=1.1257, vout_max_v=1.2586, rebound_ratio=2.3069e-05
load_step ff_hot_low_rail edge=5e-08 ihigh=0.0002 istart=0: v_before=1.199, v_min=1.1285, v_high=1.1989, v_max=1.2499, release_peak_v=1.2499..1.2499, undershoot_mv=70.511, overshoot_mv=50.869, vout_min_v=1.1285, vout_max_v=1.2499, rebound_ratio=0.0021778
load_step ff_hot_low_rail edge=5e-08 ihigh=0.0002 istart=0.0001: v_before=1.1989, v_min=1.1752, v_high=1.1989, v_max=1.2209, release_peak_v=1.2209..1.2209, undershoot_mv=23.731, overshoot_mv=21.977, vout_min_v=1.1752, vout_max_v=1.2209, rebound_ratio=0.0012516
load_step ff_hot_low_rail edge=5e-08 ihigh=0.0005 istart=0: v_before=1.199, v_min=1.0796, v_high=1.1989, v_max=1.2781, release_peak_v=1.2781..1.2781, undershoot_mv=119.42, overshoot_mv=79.006, vout_min_v=1.0796, vout_max_v=1.2781, rebound_ratio=0.0015451
load_step ff_hot_low_rail edge=5e-08 ihigh=0.0005 istart=0.0001: v_before=1.1989, v_min=1.1267, v_high=1.1989, v_max=1.2575, release_peak_v=1.2575, undershoot_mv=72.217, overshoot_mv=58.553, vout_min_v=1.1267, vout_max_v=1.2575, rebound_ratio=2.3772e-05
load_step ss_fast_passives edge=2e-08 ihigh=0.0002 istart=0: v_before=1.1987, v_min=1.1501, v_high=1.1987, v_max=1.2354, release_peak_v=1.2354..1.2354, undershoot_mv=48.63, overshoot_mv=36.704, vout_min_v=1.1501, vout_max_v=1.2354, rebound_ratio=1.0825e-05
load_step ss_fast_passives edge=2e-08 ihigh=0.0002 istart=0.0001: v_before=1.1987, v_min=1.1809, v_high=1.1987, v_max=1.2153, release_peak_v=1.2153..1.2153, undershoot_mv=17.772, overshoot_mv=16.623, vout_min_v=1.1809, vout_max_v=1.2153, rebound_ratio=5.9971e-05
load_step ss_fast_passives edge=2e-08 ihigh=0.0005 istart=0: v_before=1.1987, v_min=1.1152, v_high=1.1987, v_max=1.2584, release_peak_v=1.2584..1.2584, undershoot_mv=83.556, overshoot_mv=59.652, vout_min_v=1.1152, vout_max_v=1.2584, rebound_ratio=1.4715e-06
load_step ss_fast_passives edge=2e-08 ihigh=0.0005 istart=0.0001: v_before=1.1987, v_min=1.1452, v_high=1.1987, v_max=1.2436, release_peak_v=1.2436..1.2436, undershoot_mv=53.515, overshoot_mv=44.909, vout_min_v=1.1452, vout_max_v=1.2436, rebound_ratio=1.1703e-05
load_step ss_fast_passives edge=5e-08 ihigh=0.0002 istart=0: v_before=1.1987, v_min=1.1504, v_high=1.1987, v_max=1.2348, release_peak_v=1.2348..1.2348, undershoot_mv=48.276, overshoot_mv=36.096, vout_min_v=1.1504, vout_max_v=1.2348, rebound_ratio=0.00016065
load_step ss_fast_passives edge=5e-08 ihigh=0.0002 istart=0.0001: v_before=1.1987, v_min=1.1814, v_high=1.1987, v_max=1.215, release_peak_v=1.215..1.215, undershoot_mv=17.337, overshoot_mv=16.299, vout_min_v=1.1814, vout_max_v=1.215, rebound_ratio=-1.4336e-05
load_step ss_fast_passives edge=5e-08 ihigh=0.0005 istart=0: v_before=1.1987, v_min=1.1171, v_high=1.1987, v_max=1.2561, release_peak_v=1.2561..1.2561, undershoot_mv=81.636, overshoot_mv=57.391, vout_min_v=1.1171, vout_max_v=1.2561, rebound_ratio=8.2745e-05
load_step ss_fast_passives edge=5e-08 ihigh=0.0005 istart=0.0001: v_before=1.1987, v_min=1.1469, v_high=1.1987, v_max=1.2418, release_peak_v=1.2418..1.2418, undershoot_mv=51.791, overshoot_mv=43.068, vout_min_v=1.1469, vout_max_v=1.2418, rebound_ratio=1.2529e-05
load_step ff_slow_passives edge=2e-08 ihigh=0.0002 istart=0: v_before=1.1998, v_min=1.1365, v_high=1.1996, v_max=1.246, release_peak_v=1.246..1.246, undershoot_mv=63.384, overshoot_mv=46.127, vout_min_v=1.1365, vout_max_v=1.246, rebound_ratio=2.9645e-05
load_step ff_slow_passives edge=2e-08 ihigh=0.0002 istart=0.0001: v_before=1.1996, v_min=1.177, v_high=1.1996, v_max=1.2206, release_peak_v=1.2206..1.2206, undershoot_mv=22.681, overshoot_mv=20.958, vout_min_v=1.1769, vout_max_v=1.2206, rebound_ratio=3.0608e-05
load_step ff_slow_passives edge=2e-08 ihigh=0.0005 istart=0: v_before=1.1998, v_min=1.0952, v_high=1.1995, v_max=1.2728, release_peak_v=1.2728..1.2728, undershoot_mv=104.63, overshoot_mv=72.913, vout_min_v=1.0952, vout_max_v=1.2728, rebound_ratio=0.0032929
load_step ff_slow_passives edge=2e-08 ihigh=0.0005 istart=0.0001: v_before=1.1996, v_min=1.1341, v_high=1.1995, v_max=1.254, release_peak_v=1.254..1.254, undershoot_mv=65.573, overshoot_mv=54.409, vout_min_v=1.1341, vout_max_v=1.254, rebound_ratio=1.1882e-05
load_step ff_slow_passives edge=5e-08 ihigh=0.0002 istart=0: v_before=1.1998, v_min=1.1365, v_high=1.1996, v_max=1.2457, release_peak_v=1.2457..1.2457, undershoot_mv=63.365, overshoot_mv=45.859, vout_min_v=1.1365, vout_max_v=1.2457, rebound_ratio=3.0238e-05
load_step ff_slow_passives edge=5e-08 ihigh=0.0002 istart=0.0001: v_before=1.1996, v_min=1.1771, v_high=1.1996, v_max=1.2204, release_peak_v=1.2204..1.2204, undershoot_mv=22.499, overshoot_mv=20.808, vout_min_v=1.1771, vout_max_v=1.2204, rebound_ratio=3.092e-05
load_step ff_slow_passives edge=5e-08 ihigh=0.0005 istart=0: v_before=1.1998, v_min=1.0962, v_high=1.1995, v_max=1.2717, release_peak_v=1.2717..1.2717, undershoot_mv=103.66, overshoot_mv=71.889, vout_min_v=1.0962, vout_max_v=1.2717, rebound_ratio=0.0033239
load_step ff_slow_passives edge=5e-08 ihigh=0.0005 istart=0.0001: v_before=1.1996, v_min=1.1351, v_high=1.1995, v_max=1.253, release_peak_v=1.253..1.253, undershoot_mv=64.506, overshoot_mv=53.321, vout_min_v=1.1351, vout_max_v=1.253, rebound_ratio=1.288e-05
switches ss_cold_high_rail: r_switch_kohm=0.82694
switches ff_hot_low_rail: r_switch_kohm=0.52191
switches ss_fast_passives: r_switch_kohm=0.82732
switches ff_slow_passives: r_switch_kohm=0.5218
row regulation_tt, met on the schematic: 1.176 mV (at most 12) at ss_fast_passives; 4 values from 0.678 to 1.176
row regulation, met on the schematic: 1.176 mV (at most 12) at ss_fast_passives; 4 values from 0.678 to 1.176
row startup_peak, met on the schematic: 1.199551 V (at most 1.32) at ff_slow_passives; 7 values from 1.199 to 1.1996
row settle_stretch, met on the schematic: 37.4035 us (at most 100) at ss_cold_high_rail; 4 values from 29.904 to 37.404
row dropout, met on the schematic: 173.348 mV (at most 250) at ss_cold_high_rail; 4 values from 132.72 to 173.35
row undershoot, met on the schematic: 148.418 mV (at most 150) at ff_hot_low_rail; 4 values from 83.958 to 148.42
row startup_vdig_late, met on the schematic: 1.177 mV (at most 12) at ss_fast_passives vdig_delay=2.5e-05; 4 values from 0.684 to 1.177
row startup_vdig_late_peak, met on the schematic: 1.19954 V (at most 1.32) at ff_slow_passives vdig_delay=2.5e-05; 8 values from 1.199 to 1.1995
row startup_vdig_absent, met on the schematic: 0.0118002 V (at most 0.1) at ff_slow_passives vdig_on=0; 8 values from 0.00080581 to 0.0118
row startup_pgood, met on the schematic: 1.19223 mV (at most 12) at ss_fast_passives; 4 values from 0.71695 to 1.1922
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
row latch_delay, met on the schematic: 23.18837 ns (at most 100) at ss_fast_passives; 4 values from 7.0149 to 23.188
row latch_static, met on the schematic: 0.8907744 nA (at most 2) at ff_slow_passives; 4 values from 0.23036 to 0.89077
row latch_kickback, met on the schematic: 21.83387 fC (at most 50) at ff_slow_passives; 4 values from 12.437 to 21.834
row release_peak, missed on the schematic: 1.356575 V (at most 1.32) at ff_hot_low_rail; 8 values from 1.2781 to 1.3566, 4 outside
row release_cold_high_rail, missed on the schematic: 1.34565 V (at most 1.32) at ff_hot_low_rail vdd=3.3; 8 values from 1.2781 to 1.3457, 4 outside
row step_from_zero_low, missed on the schematic: 1.00934 V (at least 1.08) at ff_hot_low_rail istart=0; 4 values from 1.0093 to 1.0917, 3 outside
row step_from_zero_peak, missed on the schematic: 1.36981 V (at most 1.32) at ff_hot_low_rail istart=0; 4 values from 1.2855 to 1.3698, 2 outside
row fast_edge_low, missed on the schematic: 0.878585 V (at least 1.08) at ff_hot_low_rail edge=2e-08 ihigh=0.005 istart=0.0001; 4 values from 0.87858 to 0.9758, 4 outside
row fast_edge_peak, missed on the schematic: 1.43874 V (at most 1.32) at ff_hot_low_rail edge=2e-08 ihigh=0.005 istart=0.0001; 4 values from 1.3638 to 1.4387, 4 outside
row no_load_step_rebound, met on the schematic: 0.00533426 (at most 0.25) at ff_slow_passives edge=1e-07 ihigh=0.0001 istart=0; 4 values from 3.5614e-06 to 0.0053343
row small_step_rebound, met on the schematic: 0.228924 (at most 0.25) at ss_cold_high_rail edge=2e-08 ihigh=0.0005 istart=0; 32 values from -1.4336e-05 to 0.22892
row input_switch_resistance, met: 0.827315 kOhm (at most 2) at ss_fast_passives; 4 values from 0.5218 to 0.82732
Not a sign-off. Schematic of sg13g2_buf_1, dolma_lvlsh, dolma_latch, sg13g2_inv_1, dolma_pass and 2 more; runs in build/crossings/spec
```
