[levels]
vdd = 3.3
vdd_low = 3.135
vcm = 1.65
vcmi = 1.2
swing = 0.8
ibias_ua = 2.0

[settling
load_pf = 1.8
