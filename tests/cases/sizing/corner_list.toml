# corner given as a list of numbers instead of tables
kind = "analog"
kit = "ihp-sg13g2"
corner = [2.4, 2.28]

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 15
