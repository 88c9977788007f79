kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "wcs"
params = {vlogic = 1.08}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85
res = "bcs"
params = {vlogic = 1.32}

[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 10
unit = "ns"

[[spec]]
name = "level"
figure = "bench.level_v"
min = 0.4
max = 0.5
unit = "V"
