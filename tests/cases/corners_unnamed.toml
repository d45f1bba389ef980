# ----------------------------------------------------------------------------
# corners_unnamed.toml: a corner without a name
# ----------------------------------------------------------------------------
kind = "models"

[[corner]]
process = "tt"
vdd = 1.2
