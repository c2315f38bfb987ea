kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "follower_typ"
figure = "follower.err_mv"
max = 30
corners = ["tt"]

[[spec]]
name = "follower"
figure = "follower.err_mv"
max = 30

[[spec]]
name = "pm"
figure = "openloop.pm_deg"
min = 50

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 25
samples = 50
