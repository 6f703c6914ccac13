# ------------------------------------------------------------------------------
# specs.toml  rows for the datasheet table's tests
# ------------------------------------------------------------------------------

kind = "models"

[[spec]]
name   = "wake_up"
figure = "wake.t_wake_us"
max    = 20
unit   = "us"
about  = "Enable to regulation"

[[spec]]
name   = "phase_margin"
figure = "stability.pm_deg"
min    = 45
unit   = "deg"
about  = "Loop phase margin"
at     = {range = [0, 1]}

[[spec]]
name      = "accuracy"
figure    = "accuracy.vout_error_pct"
min       = -1.5
max       = 1.5
unit      = "%"
about     = "Output error"
samples   = 20

[[spec]]
name    = "psrr_dc"
figure  = "psrr.psrr_dc_db"
min     = 60
unit    = "dB"
about   = "PSRR at DC"
stretch = true
