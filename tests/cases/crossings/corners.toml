include = "signoff/fusrail.toml"

[[corner]]
name    = "ff_cold_rc_high"
process = "ff"
vdd     = 3.0
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "tt_hot"
process = "tt"
vdd     = 2.5
temp    = 85
