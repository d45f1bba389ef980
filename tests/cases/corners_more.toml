# ----------------------------------------------------------------------------
# corners_more.toml: one corner over an included configuration
# ----------------------------------------------------------------------------
include = ["tests/cases/corners_base.toml"]
name = "corners_more"

[library]
cells = ["nokit_cell"]

[[corner]]
name = "more_typ"
process = "tt"
vdd = 1.2
temp = 27
