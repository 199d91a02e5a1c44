# Corners without a pout entry
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.4
temp = 27
params = {vmid = 1.2, vpark = 1.35, vddd = 1.2}

[[spec]]
name = "amam_dev"
figure = "amam.dev_lsb"
max = 1.0
