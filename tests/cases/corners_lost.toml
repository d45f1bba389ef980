# ----------------------------------------------------------------------------
# corners_lost.toml: an include that is not there
# ----------------------------------------------------------------------------
include = "tests/cases/no_such_file.toml"

[[corner]]
name = "lost_typ"
process = "tt"
