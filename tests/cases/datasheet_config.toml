# rows for the datasheet table writer's tests (tests/test_datasheet_table.py)
name = "tables"

[[spec]]
name = "err"
figure = "b.err_mv"
max = 12
unit = "mV"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 1.5
unit = "mV"

[[spec]]
name = "peak"
figure = "b.peak_v"
max = 1.32
unit = "V"

[[spec]]
name = "level"
figure = "b.level_ua"
stretch = true
unit = "uA"

[[spec]]
name = "cross"
figure = "b.cross_hz"
stretch = true
unit = "Hz"

[[spec]]
name = "model_noise"
figure = "model.noise_error_db"
max = 2
unit = "dB"

[[spec]]
name = "vref_gain"
figure = "noise.vref_gain"
stretch = true

[[spec]]
name = "vref_noise_budget"
figure = "noise.vref_noise_max_uvrms"
stretch = true
unit = "uVrms"

[[spec]]
name = "vref_noise_budget_stretch"
figure = "noise.vref_noise_stretch_uvrms"
stretch = true
unit = "uVrms"
