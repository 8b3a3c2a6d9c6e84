* bottom gate levels of the vc and IP sinks, replica at VDS = 100 mV, fast_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp 125
.option gmin=1e-15
vdd vdd 0 1.32
iref_vc vdd rd_vc 4e-07
xbr_vc rd_vc rg_vc 0 0 sg13_lv_nmos w=0.86u l=4u ng=1
brg_vc rg_vc 0 v = max(0, min(1.32, 1e5*(v(rd_vc)-0.1)))
crg_vc rg_vc 0 1n
iref_ip vdd rd_ip 4e-06
xbr_ip rd_ip rg_ip 0 0 sg13_lv_nmos w=8.61u l=4u ng=4
brg_ip rg_ip 0 v = max(0, min(1.32, 1e5*(v(rd_ip)-0.1)))
crg_ip rg_ip 0 1n
.control
set num_threads=1
op
print v(rg_vc) v(rd_vc) v(rg_ip) v(rd_ip)
.endc
.end
