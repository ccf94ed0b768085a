# The sign-off configuration with the crossings of the specification's ranges, run outside CI by
# `make crossings`
include = "signoff/azbuf.toml"

# Fast devices, hot, at the lowest supply
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

# Slow devices against fast passives
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

# Fast devices against slow passives
[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.32
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
