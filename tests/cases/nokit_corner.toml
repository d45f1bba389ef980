# ----------------------------------------------------------------------------
# nokit_corner.toml: one corner on the made-up kit nokit
# ----------------------------------------------------------------------------
kind = "models"
kit = "nokit"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
