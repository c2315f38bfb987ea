include = "tests/cases/crossings_limits.toml"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.1
temp = 70
res = "high"
cap = "high"

[[spec]]
name = "bias_n_unit"
figure = "bias_block.vtn_unit_ua"
min = 0.08
max = 0.12

[[spec]]
name = "bias_p_unit"
figure = "bias_block.vtp_unit_ua"
min = 0.08
max = 0.12
