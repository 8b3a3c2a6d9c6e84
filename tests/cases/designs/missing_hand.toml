# The block alone, without the sizes picked by hand

[block]
name = "capmult"
m = 9
base_pf = 10.0
band_hz = [100.0, 100e3]
vdd = 1.2
ibias_ua = 0.5
