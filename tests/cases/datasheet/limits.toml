# A known configuration for tests/test_datasheet.py: three corners and one row of each kind.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 4.0
unit = "GHz"
about = "lowest output frequency | any band"

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 7.75
unit = "GHz"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 3
unit = "%"

[[spec]]
name = "pump_mismatch_uncompensated"
figure = "pump.mismatch_nocomp_pct"
stretch = true
unit = "%"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
max = 2
unit = "ps"

[[spec]]
name = "model_agreement"
figure = "loop.step_error_pct"
max = 20
unit = "%"

[[spec]]
name = "duty"
figure = "dcc.duty_pct"
min = 48
max = 52
unit = "%"
corners = ["slow", "fast"]
