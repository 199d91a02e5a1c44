# A corner that lacks its supply
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {vmid = 1.2, vpark = 1.35, vddd = 1.2}

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 15
