# ----------------------------------------------------------------------------
# unknown.toml  a command bench that the results table cannot name
# ----------------------------------------------------------------------------
[[bench]]
name = "mystery"
command = "true"
