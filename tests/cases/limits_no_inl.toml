kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {dvdd = 1.2}

[[spec]]
name = "full_scale"
figure = "fullscale.ifs_ma"
min = 1.8
max = 2.2
