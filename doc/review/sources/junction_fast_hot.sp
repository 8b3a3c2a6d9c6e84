* drain junction leakage of one 2/4 um lv PMOS against its drain voltage, ff, 125 C
.lib cornerMOSlv.lib mos_ff
.temp 125
vdd vdd 0 1.32
vg g 0 0.9
vs s 0 1.22
vd d 0 1.07
xp d g s vdd sg13_lv_pmos w=2u l=4u ng=1
.control
set num_threads=1
save @n.xp.nsg13_lv_pmos[ijd] @n.xp.nsg13_lv_pmos[ijdgat] @n.xp.nsg13_lv_pmos[gjd] i(vd)
op
print @n.xp.nsg13_lv_pmos[ijd] @n.xp.nsg13_lv_pmos[ijdgat] @n.xp.nsg13_lv_pmos[gjd]
dc vd 0.3 1.215 0.005
wrdata junction_fast_hot.dat @n.xp.nsg13_lv_pmos[ijd] @n.xp.nsg13_lv_pmos[ijdgat] i(vd)
.endc
.end
