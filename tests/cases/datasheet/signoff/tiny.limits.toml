# Small limits file for the datasheet tests: two corners and four rows.

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 100

[[spec]]
name   = "sensitivity"
figure = "trim.sensitivity"
min    = 7.76
max    = 8.24
unit   = "mV/(mA/ns)"
about  = "Sensitivity after trim"
at     = {kcoup = [0.55, 0.67, 0.80]}

[[spec]]
name   = "bandwidth"
figure = "ac.bandwidth_mhz"
min    = 100
unit   = "MHz"
about  = "Bandwidth at gain code 31"

[[spec]]
name    = "offset"
figure  = "offset.offset_worst_mv"
max     = 8.0
unit    = "mV"
about   = "Output offset after trim"
samples = 3

[[spec]]
name   = "model_agreement"
figure = "model.agreement_pct"
max    = 2.0
unit   = "%"
about  = "Model against transistors"
