# Small sign-off configuration for the datasheet tests.

include = "signoff/tiny.limits.toml"

[[spec]]
name   = "fbnet_step"
figure = "fbnet.step_max_pct"
max    = 1.7
unit   = "%"
about  = "Largest gain step of the tap ladder"
