# The model's records

Written by `make model-sweeps` (scripts/model_sweeps.py) on commit 92db538, 2026-12-25. Every figure below is from the model, parameters from the model bench at each corner on the schematic blocks with the extracted amplifier, unless it names the transistors: those are the whole regulator's, run by the same bench (.noise at 10 mA; the loop at 0.1 mA as benches/loop.sp; PSRR at 20 mA as benches/psrr.sp).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| output noise 10 Hz to 100 kHz, 10 mA, model (uVrms) | 26.72 | 23.29 | 29.23 |
| the same, transistors by .noise (uVrms) | 26.67 | 23.19 | 29.31 |
| model against transistors (dB, row model_noise) | 0.015 | 0.037 | 0.024 |
| phase margin at 0.1 mA, model (deg, worst of both breaks) | 60.3 | 59.5 | 60.5 |
| the same, transistors (deg) | 60.3 | 59.9 | 60.3 |
| PSRR at 100 kHz, 20 mA, model (dB) | 37.3 | 35.2 | 36.9 |
| the same, transistors (dB) | 38.3 | 35.8 | 37.9 |
| loop gain at 0.1 mA, both breaks, 10 Hz to 100 MHz, model against transistors (dB rms) | 0.41 | 0.33 | 0.49 |
| output noise 1 Hz to 10 MHz, model (uVrms) | 89.67 | 77.44 | 98.78 |
| phase margin, worst over 0 to 20 mA (deg) | 48.0 | 47.5 | 48.4 |
| ... at the load (mA) | 0.0 | 0.0 | 0.0 |
| phase margin at 20 mA (deg) | 84.2 | 83.8 | 84.7 |
| PSRR, least from 10 Hz to 10 MHz, 20 mA (dB) | 0.1 | 0.1 | 0.2 |
| k_x, read from the netlist | 10.00 | 10.00 | 10.00 |
| pass current at no load (uA), measured | 40.0 | 38.5 | 41.6 |
| offset before trim at calibration (adaptive tail off), sigma (mV) | 2.72 | 2.61 | 2.75 |
| DAC step, input-referred (mV) | 0.850 | 0.830 | 0.856 |
| offset after trim, mean (mV) | 0.426 | 0.417 | 0.430 |
| offset after trim, largest of 10,000 (mV) | 1.04 | 1.11 | 1.04 |
| yield against 1.5 mV after trim (%) | 100.00 | 100.00 | 100.00 |

Offsets are 10000 seeds of one numpy draw (seed 20261224) at each corner: the offset before trim at the calibration operating point, then the SAR search with each DAC unit's own error and the step's scale error from the reference replica. The phase margin is the worst of the fb break and the gate break (double injection at the gate, as the loop bench) over every 0 dB crossing, judged by dolma/loop.py, in 0.1 mA steps.

Noise terms at the output, 10 Hz to 100 kHz, 10 mA (uVrms): the model's, and in brackets the transistors' (the whole regulator's .noise, each device's share summed by the same grouping):

| term | tt | slow_cold | fast_hot |
|---|---|---|---|
| multiplier | 20.63 (20.57) | 18.01 (17.88) | 22.42 (22.53) |
| loads | 9.78 (9.78) | 8.58 (8.58) | 10.82 (10.83) |
| mirrors | 7.59 (7.59) | 6.26 (6.26) | 8.63 (8.64) |
| pair | 7.46 (7.46) | 6.64 (6.64) | 8.09 (8.09) |
| sink | 5.65 (5.65) | 4.66 (4.66) | 6.47 (6.47) |
| bias | 1.19 (1.19) | 0.87 (0.87) | 1.59 (1.59) |
| divider | 6.36 (6.36) | 5.86 (5.86) | 6.62 (6.62) |
| dac | 1.22 (1.23) | 1.04 (1.04) | 1.37 (1.37) |
| driver | 0.28 (0.28) | 0.17 (0.17) | 0.33 (0.33) |
| reference | 1.54 (1.54) | 1.36 (1.36) | 1.68 (1.68) |
| switch | 1.23 (1.23) | 1.24 (1.24) | 1.22 (1.22) |
| sense | 0.04 (0.04) | 0.04 (0.04) | 0.02 (0.02) |
| pass | 0.03 (0.03) | 0.02 (0.02) | 0.03 (0.03) |

![Model noise](plots/model_noise.png)
![Model margin](plots/model_pm.png)
![Model PSRR](plots/model_psrr.png)
![Model offset](plots/model_offset.png)

## How the model is built

dolma/model.py composes the regulator from its blocks, each measured alone by the model bench
(benches/model.py, `signoff sim signoff/dolma.toml model --corner C`) at that corner; nothing is fitted
to the whole regulator, whose .noise, loop and supply rejection the same bench runs only to compare.

| block bench (deck) | what it measures | where it enters the model |
|---|---|---|
| amplifier (model_ea): dolma_ea with the DAC, the latch and the pass's gate and load sense; vout and the gate held by sources, fb nulling the output current | at each load: the output current per volt on fb (G_m), on the gate (Y_o + s C_m), on vout and on vbat (Y_s); fb's input admittance; the operating point of every device; at 10 mA each device's short-circuit noise current at the output | G_m, Y_o, Y_s at node e; the pair, loads, mirrors, sink, bias, dac, reference and sense terms as currents at e |
| pass with driver (model_pd): dolma_pass and dolma_drv, vout and the gate held; a DC sweep of the gate sets each load | each block's current drawn from the gate and from vout per volt on the gate, on vout and on vbat (0 V meters on its pins); the pass and bleeder operating points and the no-load pass current | Y_P and Y_D at nodes g and o; the driver's noise current into the gate and into vout, the pass's drain noise into vout |
| multiplier unit (model_unit): one copy unit, the sense diode and the sense bias at the amplifier bench's 10 mA voltages | each one's drain-current noise | copies: n_u S_u at node A (to e through M); diode and bias at the sense node a |
| input switches (model_sw): both switches, fb and vref held, the pair's gate capacitance on inm | noise at inm referred to fb | a voltage at fb |
| divider (model_div): the divider in dolma_pass with its tap's wire; one unit of each capacitor size and each driver resistor the netlist names | the AC ratio beta, the tap's output impedance, .noise at fb; C_c, C_m, C_out (units times one unit), the driver's and bleeder's resistors | beta(f) loaded by the amplifier's input; a voltage at fb |
| whole regulator (model_reg, model_tr) | .noise at 10 mA with each device's share; the loop at 0.1 mA broken at fb and at the gate as benches/loop.sp; PSRR at 20 mA as benches/psrr.sp | comparison only |

The netlist gives k_x (W/L of the copies over the sense diode's), node B's sink ratio, each
capacitor's size and unit count, the driver's and bleeder's resistors and the core's wire estimates,
read by dolma/netlist.py from $SIGNOFF_NETLIST and spice/dolma.spice; the no-load pass current and
the voltage across the DAC replica's gates are measured at the operating point.

Loop, four nodes (e the amplifier's output, g the gate, o vout, a the multiplier's sense node; e and g
one net through a 0 V link whose current i_l the gate break opens), v_fb = beta v_o:

    e:  Y_o v_e + s C_m (v_e - v_o) - g_k M F v_a - i_l = G_m v_fb + Y_s v_b
    g:  (Y_P,gg + Y_D,gg + s C_wg) v_g + (Y_P,go + Y_D,go) v_o + i_l = -(Y_P,gb + Y_D,gb) v_b
    o:  (Y_P,og + Y_D,og) v_g + s C_m (v_o - v_e) + (Y_P,oo + Y_D,oo + G_L + s (C_out + C_wo)) v_o
            + s C_c (v_o - v_a) = -(Y_P,ob + Y_D,ob) v_b
    a:  -s C_c v_o + (g_s + s (C_d + C_c)) v_a = 0

with M = 1/(1 + s/w_m) the output mirror's pole, F = G_m / (g_d (1 + M)) the folding nodes' loss
and poles as the measured G_m shows them, g_k the copies' gm, g_s and C_d the sense diode's gm and
node capacitance. The fb break is -beta A; the gate break is the double injection of the loop bench,
(T_v T_i - 1)/(T_v + T_i + 2) at the link. Output noise is the sum over the terms of each term's
power times the squared closed-loop transfer from where it enters to vout.
