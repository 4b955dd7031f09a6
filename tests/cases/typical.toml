# ============================================================================
# typical.toml : small configuration for the typical.py cases
# ============================================================================
name = "filter"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[spec]]
name = "cutoff"
figure = "trim.fc_err_pct"
max = 4

[[spec]]
name = "power"
figure = "power.power_mw"
max = 1.0

[[spec]]
name = "power_target"
figure = "power.power_mw"
max = 0.8
stretch = true

[[spec]]
name = "model_cutoff"
figure = "model.fc_diff_pct"
max = 3

[[spec]]
name = "model_track"
figure = "model.hd3_track_db"
max = 3
