# Test input of tests/test_datasheet.py: a configuration in the form of
# signoff/eggtwin.toml, which includes the part above (paths from the
# project's root).
include = "tests/cases/datasheet/limits.toml"
name = "eggtwin"

[[bench]]
name = "access"
deck = "benches/access.sp"

[[bench]]
name = "model"
command = "python3 model/run.py"
cell = "eggtwin_colio"

[[spec]]
name = "split_at_sae_coupled"
figure = "access.split_mv"
min = 100
unit = "mV"
about = "Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities"

[[spec]]
name = "model_access_agree"
figure = "model.access_err_pct"
max = 15
unit = "%"
about = "Real-number model's access time against the transistors, each corner"
