# A specification for a kit that is not on this machine
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.4
temp = 27
params = {vmid = 1.2, vpark = 1.35, vddd = 1.2}

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 15
