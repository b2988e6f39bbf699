[levels]
vdd = 3.3
vdd_low = 3.1ÿþ35
