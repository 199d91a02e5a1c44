# Corners with unequal supplies, lowest first
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "low"
process = "ss"
vdd = 2.2
temp = 85
params = {vmid = 1.1, vpark = 1.25, vddd = 1.1}

[[corner]]
name = "middle"
process = "tt"
vdd = 2.3
temp = 27
params = {vmid = 1.15, vpark = 1.3, vddd = 1.15}

[[corner]]
name = "high"
process = "ff"
vdd = 2.4
temp = -40
params = {vmid = 1.2, vpark = 1.35, vddd = 1.2}

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 15
