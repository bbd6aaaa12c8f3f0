include = "limits.toml"
name = "records"

[[corner]]
name = "cross_fast"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
