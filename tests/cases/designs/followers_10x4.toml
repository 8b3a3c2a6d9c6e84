# The first hand sizes (10/4 um follower units), kept for the tests of the behavioural loop deck

[block]
name = "capmult"
m = 9
base_pf = 10.0
band_hz = [100.0, 100e3]
vdd = 1.2
ibias_ua = 0.5

# First sizes, picked by hand. The sizing stage will write these.
[hand]
follower_w_um = 10.0
follower_l_um = 4.0
follower_fingers = 2
follower_well = "isolated"
capacitor_units = 2
