# ------------------------------------------------------------------------------
# datasheet_rows.toml  rows and corners for the datasheet tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.7
temp    = 25
params  = {res_spread = 1.0, cap_spread = 1.0, cwire = 0.15e-15, sigma_vth = 0.010}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125
params  = {res_spread = 1.2, cap_spread = 1.2, cwire = 0.15e-15, sigma_vth = 0.010}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = -20
params  = {res_spread = 0.8, cap_spread = 0.8, cwire = 0.15e-15, sigma_vth = 0.010}

[[bench]]
name    = "pump"
command = "python3 benches/pump.py"

[[bench]]
name    = "model"
command = "python3 model/cueva_model.py model"

[[bench]]
name    = "loop"
command = "python3 model/cueva_model.py loop"

[[bench]]
name       = "logic"
command    = "python3 benches/logic.py"
no_corners = "runs once"

[[spec]]
name   = "bw_low"
figure = "model.bw_min_mhz"
min    = 5
unit   = "MHz"
about  = "model: least bandwidth"

[[spec]]
name   = "bw_low_swapped"
figure = "model.bw_min_mhz"
min    = 5
unit   = "MHz"
about  = "model: least bandwidth"

[[spec]]
name   = "spur"
figure = "pump.spur_dbc"
max    = -32
unit   = "dBc"
about  = "schematic pump"

[[spec]]
name   = "spur_swapped"
figure = "pump.spur_dbc"
max    = -32
unit   = "dBc"
about  = "schematic pump"

[[spec]]
name   = "gain_high"
figure = "pump.gain_zero_ratio"
min    = 0.8
max    = 1.25
unit   = "ratio"
about  = "schematic pump"

[[spec]]
name   = "gain_low"
figure = "pump.gain_zero_ratio"
min    = 0.8
max    = 1.25
unit   = "ratio"
about  = "schematic pump"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 12
unit    = "mW"
corners = ["tt"]
about   = "schematic closed loop"

[[spec]]
name    = "cases"
figure  = "logic.cases"
min     = 12
corners = ["tt"]
about   = "cases the logic bench ran"

[[spec]]
name    = "route"
figure  = "flow.violations"
max     = 0
corners = ["tt"]
about   = "violations after routing"

[[spec]]
name   = "spur_wires"
figure = "pump.spur_dbc"
max    = -32
unit   = "dBc"
at     = {cwire = [0.3e-15]}
about  = "spur at 0.3 fF"
