# two corners and a spec row between them, as in signoff/kindemod.limits.toml
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "nl_hi"
max = 1.0

[[corner]]
name = "ss_cold"  # slow and cold
vdd = 3.0V
temp = -40
res = "wcs"
