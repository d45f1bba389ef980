# ----------------------------------------------------------------------------
# corners_base.toml: two corners and one row, read by corners.test
# ----------------------------------------------------------------------------
kind = "models"
kit = "nokit"

[[corner]]
name = "base_slow"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name    = 'base_fast'   # a literal string and a comment
process = "ff"
vdd     = 1.26
temp    = -40

[[spec]]
name = "dac_span"
figure = "span.span_mv"
min = 80
