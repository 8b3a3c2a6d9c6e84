# design file, not a netlist
m = 9
base_pf = 10.0

[hand]
follower_w_um = 10.0
follower_l_um = 4.0
