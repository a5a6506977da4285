# ----------------------------------------------------------------------------
# config.toml  project rows over the datasheet test limits
# ----------------------------------------------------------------------------
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "tuning_iref"
figure = "ac.vc_v"
min = 0.4
max = 1.2
unit = "V"
at = {iref_scale = [0.9, 1.1]}
corners = ["ss_hot", "ff_cold"]
reason = "the two ends"
about = "Vc with iref off nominal"
