* regulated PMOS source ixr, fast_hot_low
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 125
.option gmin=1e-15
* supplies and ideal parts: reference, bias current, top gate bias
vdd vdd 0 dc 1.08 pwl(0 0 10u 1.08)
vddb vddb 0 dc 1.08 pwl(0 0 10u 1.08)
vref vdd ref dc 0.1
vsgt vdd vbt dc 0.287440
* output held, current read through vsense
vout out 0 dc 0.8300 ac 0 pwl(0 0 10u 0.8300)
vsense out sd 0
* loop break at the cascode gate for double injection
vinj bo cgm dc 0 ac 0
vix cgm cg 0
iinj 0 cg dc 0 ac 0
* regulated source
xtop a vbt vdd vdd sg13_lv_pmos w=6u l=2u ng=3
xcas sd cg a vdd sg13_lv_pmos w=8u l=4u ng=4
* booster: common-gate input, PMOS common-source second stage
xg1 d1 vg a vdd sg13_lv_pmos w=0.3u l=16u ng=1
xg2 vg vg ref vdd sg13_lv_pmos w=0.3u l=16u ng=1
xk1c d1 nbc s1 0 sg13_lv_nmos w=4u l=4u ng=2
xk1 s1 nb 0 0 sg13_lv_nmos w=2u l=8u ng=2
xk2c vg nbc s2 0 sg13_lv_nmos w=4u l=4u ng=2
xk2 s2 nb 0 0 sg13_lv_nmos w=2u l=8u ng=2
xs bo d1 vddb vddb sg13_lv_pmos w=0.5u l=8u ng=1
xlc bo nbc s3 0 sg13_lv_nmos w=4u l=4u ng=2
xl s3 nb 0 0 sg13_lv_nmos w=6u l=8u ng=6
xnb2 nbc nbc nb 0 sg13_lv_nmos w=0.15u l=16u ng=1
xnb1 nb nb 0 0 sg13_lv_nmos w=1u l=8u ng=1
ibias vddb nbc dc 1e-08 pwl(0 0 10u 1e-08)
xcc bo s1 cap_cmim w=12u l=12u
* budget: conductance across each PMOS, off (1e15) while the model is read
rb_xtop a vdd 1e15
rb_xcas sd a 1e15
rb_xg1 d1 a 1e15
rb_xg2 vg ref 1e15
rb_xs bo vddb 1e15
.control
set num_threads=1
option noinit
echo CASE mod 0 0.8300
alter rb_xtop = 1e+15
alter rb_xcas = 1e+15
alter rb_xg1 = 1e+15
alter rb_xg2 = 1e+15
alter rb_xs = 1e+15
alter vout dc = 0.8300
op
let vsd_top = v(vdd) - v(a)
let iout = -i(vsense)
let ibooster = @n.xk1.nsg13_lv_nmos[ids] + @n.xk2.nsg13_lv_nmos[ids] + @n.xl.nsg13_lv_nmos[ids] + @n.xnb1.nsg13_lv_nmos[ids]
print vsd_top iout ibooster v(bo)
print @n.xtop.nsg13_lv_pmos[ids]
print @n.xtop.nsg13_lv_pmos[vds]
print @n.xtop.nsg13_lv_pmos[vgs]
print @n.xtop.nsg13_lv_pmos[vdss]
print @n.xtop.nsg13_lv_pmos[gm]
print @n.xtop.nsg13_lv_pmos[gds]
print @n.xtop.nsg13_lv_pmos[gmb]
print @n.xtop.nsg13_lv_pmos[cgg]
print @n.xtop.nsg13_lv_pmos[vth]
print @n.xtop.nsg13_lv_pmos[gjd]
print @n.xcas.nsg13_lv_pmos[ids]
print @n.xcas.nsg13_lv_pmos[vds]
print @n.xcas.nsg13_lv_pmos[vgs]
print @n.xcas.nsg13_lv_pmos[vdss]
print @n.xcas.nsg13_lv_pmos[gm]
print @n.xcas.nsg13_lv_pmos[gds]
print @n.xcas.nsg13_lv_pmos[gmb]
print @n.xcas.nsg13_lv_pmos[cgg]
print @n.xcas.nsg13_lv_pmos[vth]
print @n.xcas.nsg13_lv_pmos[gjd]
print @n.xg1.nsg13_lv_pmos[ids]
print @n.xg1.nsg13_lv_pmos[vds]
print @n.xg1.nsg13_lv_pmos[vgs]
print @n.xg1.nsg13_lv_pmos[vdss]
print @n.xg1.nsg13_lv_pmos[gm]
print @n.xg1.nsg13_lv_pmos[gds]
print @n.xg1.nsg13_lv_pmos[gmb]
print @n.xg1.nsg13_lv_pmos[cgg]
print @n.xg1.nsg13_lv_pmos[vth]
print @n.xg1.nsg13_lv_pmos[gjd]
print @n.xg2.nsg13_lv_pmos[ids]
print @n.xg2.nsg13_lv_pmos[vds]
print @n.xg2.nsg13_lv_pmos[vgs]
print @n.xg2.nsg13_lv_pmos[vdss]
print @n.xg2.nsg13_lv_pmos[gm]
print @n.xg2.nsg13_lv_pmos[gds]
print @n.xg2.nsg13_lv_pmos[gmb]
print @n.xg2.nsg13_lv_pmos[cgg]
print @n.xg2.nsg13_lv_pmos[vth]
print @n.xg2.nsg13_lv_pmos[gjd]
print @n.xk1c.nsg13_lv_nmos[ids]
print @n.xk1c.nsg13_lv_nmos[vds]
print @n.xk1c.nsg13_lv_nmos[vgs]
print @n.xk1c.nsg13_lv_nmos[vdss]
print @n.xk1c.nsg13_lv_nmos[gm]
print @n.xk1c.nsg13_lv_nmos[gds]
print @n.xk1c.nsg13_lv_nmos[gmb]
print @n.xk1c.nsg13_lv_nmos[cgg]
print @n.xk1c.nsg13_lv_nmos[vth]
print @n.xk1c.nsg13_lv_nmos[gjd]
print @n.xk1.nsg13_lv_nmos[ids]
print @n.xk1.nsg13_lv_nmos[vds]
print @n.xk1.nsg13_lv_nmos[vgs]
print @n.xk1.nsg13_lv_nmos[vdss]
print @n.xk1.nsg13_lv_nmos[gm]
print @n.xk1.nsg13_lv_nmos[gds]
print @n.xk1.nsg13_lv_nmos[gmb]
print @n.xk1.nsg13_lv_nmos[cgg]
print @n.xk1.nsg13_lv_nmos[vth]
print @n.xk1.nsg13_lv_nmos[gjd]
print @n.xk2c.nsg13_lv_nmos[ids]
print @n.xk2c.nsg13_lv_nmos[vds]
print @n.xk2c.nsg13_lv_nmos[vgs]
print @n.xk2c.nsg13_lv_nmos[vdss]
print @n.xk2c.nsg13_lv_nmos[gm]
print @n.xk2c.nsg13_lv_nmos[gds]
print @n.xk2c.nsg13_lv_nmos[gmb]
print @n.xk2c.nsg13_lv_nmos[cgg]
print @n.xk2c.nsg13_lv_nmos[vth]
print @n.xk2c.nsg13_lv_nmos[gjd]
print @n.xk2.nsg13_lv_nmos[ids]
print @n.xk2.nsg13_lv_nmos[vds]
print @n.xk2.nsg13_lv_nmos[vgs]
print @n.xk2.nsg13_lv_nmos[vdss]
print @n.xk2.nsg13_lv_nmos[gm]
print @n.xk2.nsg13_lv_nmos[gds]
print @n.xk2.nsg13_lv_nmos[gmb]
print @n.xk2.nsg13_lv_nmos[cgg]
print @n.xk2.nsg13_lv_nmos[vth]
print @n.xk2.nsg13_lv_nmos[gjd]
print @n.xs.nsg13_lv_pmos[ids]
print @n.xs.nsg13_lv_pmos[vds]
print @n.xs.nsg13_lv_pmos[vgs]
print @n.xs.nsg13_lv_pmos[vdss]
print @n.xs.nsg13_lv_pmos[gm]
print @n.xs.nsg13_lv_pmos[gds]
print @n.xs.nsg13_lv_pmos[gmb]
print @n.xs.nsg13_lv_pmos[cgg]
print @n.xs.nsg13_lv_pmos[vth]
print @n.xs.nsg13_lv_pmos[gjd]
print @n.xlc.nsg13_lv_nmos[ids]
print @n.xlc.nsg13_lv_nmos[vds]
print @n.xlc.nsg13_lv_nmos[vgs]
print @n.xlc.nsg13_lv_nmos[vdss]
print @n.xlc.nsg13_lv_nmos[gm]
print @n.xlc.nsg13_lv_nmos[gds]
print @n.xlc.nsg13_lv_nmos[gmb]
print @n.xlc.nsg13_lv_nmos[cgg]
print @n.xlc.nsg13_lv_nmos[vth]
print @n.xlc.nsg13_lv_nmos[gjd]
print @n.xl.nsg13_lv_nmos[ids]
print @n.xl.nsg13_lv_nmos[vds]
print @n.xl.nsg13_lv_nmos[vgs]
print @n.xl.nsg13_lv_nmos[vdss]
print @n.xl.nsg13_lv_nmos[gm]
print @n.xl.nsg13_lv_nmos[gds]
print @n.xl.nsg13_lv_nmos[gmb]
print @n.xl.nsg13_lv_nmos[cgg]
print @n.xl.nsg13_lv_nmos[vth]
print @n.xl.nsg13_lv_nmos[gjd]
print @n.xnb2.nsg13_lv_nmos[ids]
print @n.xnb2.nsg13_lv_nmos[vds]
print @n.xnb2.nsg13_lv_nmos[vgs]
print @n.xnb2.nsg13_lv_nmos[vdss]
print @n.xnb2.nsg13_lv_nmos[gm]
print @n.xnb2.nsg13_lv_nmos[gds]
print @n.xnb2.nsg13_lv_nmos[gmb]
print @n.xnb2.nsg13_lv_nmos[cgg]
print @n.xnb2.nsg13_lv_nmos[vth]
print @n.xnb2.nsg13_lv_nmos[gjd]
print @n.xnb1.nsg13_lv_nmos[ids]
print @n.xnb1.nsg13_lv_nmos[vds]
print @n.xnb1.nsg13_lv_nmos[vgs]
print @n.xnb1.nsg13_lv_nmos[vdss]
print @n.xnb1.nsg13_lv_nmos[gm]
print @n.xnb1.nsg13_lv_nmos[gds]
print @n.xnb1.nsg13_lv_nmos[gmb]
print @n.xnb1.nsg13_lv_nmos[cgg]
print @n.xnb1.nsg13_lv_nmos[vth]
print @n.xnb1.nsg13_lv_nmos[gjd]
alter vout ac = 1
ac lin 1 1 1
let gout_dc = real(i(vsense))
let gain_dc = db(mag(v(bo)/v(a)))
print gout_dc gain_dc
ac lin 1 100 100
let gout_100 = real(i(vsense))
let gain_100 = db(mag(v(bo)/v(a)))
print gout_100 gain_100
alter vout ac = 0
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata ixr_fast_hot_low_mod0_tv.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata ixr_fast_hot_low_mod0_ti.dat ti
alter iinj ac = 0
echo CASE mod 1 0.7300
alter rb_xtop = 1e+15
alter rb_xcas = 1e+15
alter rb_xg1 = 1e+15
alter rb_xg2 = 1e+15
alter rb_xs = 1e+15
alter vout dc = 0.7300
op
let vsd_top = v(vdd) - v(a)
let iout = -i(vsense)
let ibooster = @n.xk1.nsg13_lv_nmos[ids] + @n.xk2.nsg13_lv_nmos[ids] + @n.xl.nsg13_lv_nmos[ids] + @n.xnb1.nsg13_lv_nmos[ids]
print vsd_top iout ibooster v(bo)
print @n.xtop.nsg13_lv_pmos[ids]
print @n.xtop.nsg13_lv_pmos[vds]
print @n.xtop.nsg13_lv_pmos[vgs]
print @n.xtop.nsg13_lv_pmos[vdss]
print @n.xtop.nsg13_lv_pmos[gm]
print @n.xtop.nsg13_lv_pmos[gds]
print @n.xtop.nsg13_lv_pmos[gmb]
print @n.xtop.nsg13_lv_pmos[cgg]
print @n.xtop.nsg13_lv_pmos[vth]
print @n.xtop.nsg13_lv_pmos[gjd]
print @n.xcas.nsg13_lv_pmos[ids]
print @n.xcas.nsg13_lv_pmos[vds]
print @n.xcas.nsg13_lv_pmos[vgs]
print @n.xcas.nsg13_lv_pmos[vdss]
print @n.xcas.nsg13_lv_pmos[gm]
print @n.xcas.nsg13_lv_pmos[gds]
print @n.xcas.nsg13_lv_pmos[gmb]
print @n.xcas.nsg13_lv_pmos[cgg]
print @n.xcas.nsg13_lv_pmos[vth]
print @n.xcas.nsg13_lv_pmos[gjd]
print @n.xg1.nsg13_lv_pmos[ids]
print @n.xg1.nsg13_lv_pmos[vds]
print @n.xg1.nsg13_lv_pmos[vgs]
print @n.xg1.nsg13_lv_pmos[vdss]
print @n.xg1.nsg13_lv_pmos[gm]
print @n.xg1.nsg13_lv_pmos[gds]
print @n.xg1.nsg13_lv_pmos[gmb]
print @n.xg1.nsg13_lv_pmos[cgg]
print @n.xg1.nsg13_lv_pmos[vth]
print @n.xg1.nsg13_lv_pmos[gjd]
print @n.xg2.nsg13_lv_pmos[ids]
print @n.xg2.nsg13_lv_pmos[vds]
print @n.xg2.nsg13_lv_pmos[vgs]
print @n.xg2.nsg13_lv_pmos[vdss]
print @n.xg2.nsg13_lv_pmos[gm]
print @n.xg2.nsg13_lv_pmos[gds]
print @n.xg2.nsg13_lv_pmos[gmb]
print @n.xg2.nsg13_lv_pmos[cgg]
print @n.xg2.nsg13_lv_pmos[vth]
print @n.xg2.nsg13_lv_pmos[gjd]
print @n.xk1c.nsg13_lv_nmos[ids]
print @n.xk1c.nsg13_lv_nmos[vds]
print @n.xk1c.nsg13_lv_nmos[vgs]
print @n.xk1c.nsg13_lv_nmos[vdss]
print @n.xk1c.nsg13_lv_nmos[gm]
print @n.xk1c.nsg13_lv_nmos[gds]
print @n.xk1c.nsg13_lv_nmos[gmb]
print @n.xk1c.nsg13_lv_nmos[cgg]
print @n.xk1c.nsg13_lv_nmos[vth]
print @n.xk1c.nsg13_lv_nmos[gjd]
print @n.xk1.nsg13_lv_nmos[ids]
print @n.xk1.nsg13_lv_nmos[vds]
print @n.xk1.nsg13_lv_nmos[vgs]
print @n.xk1.nsg13_lv_nmos[vdss]
print @n.xk1.nsg13_lv_nmos[gm]
print @n.xk1.nsg13_lv_nmos[gds]
print @n.xk1.nsg13_lv_nmos[gmb]
print @n.xk1.nsg13_lv_nmos[cgg]
print @n.xk1.nsg13_lv_nmos[vth]
print @n.xk1.nsg13_lv_nmos[gjd]
print @n.xk2c.nsg13_lv_nmos[ids]
print @n.xk2c.nsg13_lv_nmos[vds]
print @n.xk2c.nsg13_lv_nmos[vgs]
print @n.xk2c.nsg13_lv_nmos[vdss]
print @n.xk2c.nsg13_lv_nmos[gm]
print @n.xk2c.nsg13_lv_nmos[gds]
print @n.xk2c.nsg13_lv_nmos[gmb]
print @n.xk2c.nsg13_lv_nmos[cgg]
print @n.xk2c.nsg13_lv_nmos[vth]
print @n.xk2c.nsg13_lv_nmos[gjd]
print @n.xk2.nsg13_lv_nmos[ids]
print @n.xk2.nsg13_lv_nmos[vds]
print @n.xk2.nsg13_lv_nmos[vgs]
print @n.xk2.nsg13_lv_nmos[vdss]
print @n.xk2.nsg13_lv_nmos[gm]
print @n.xk2.nsg13_lv_nmos[gds]
print @n.xk2.nsg13_lv_nmos[gmb]
print @n.xk2.nsg13_lv_nmos[cgg]
print @n.xk2.nsg13_lv_nmos[vth]
print @n.xk2.nsg13_lv_nmos[gjd]
print @n.xs.nsg13_lv_pmos[ids]
print @n.xs.nsg13_lv_pmos[vds]
print @n.xs.nsg13_lv_pmos[vgs]
print @n.xs.nsg13_lv_pmos[vdss]
print @n.xs.nsg13_lv_pmos[gm]
print @n.xs.nsg13_lv_pmos[gds]
print @n.xs.nsg13_lv_pmos[gmb]
print @n.xs.nsg13_lv_pmos[cgg]
print @n.xs.nsg13_lv_pmos[vth]
print @n.xs.nsg13_lv_pmos[gjd]
print @n.xlc.nsg13_lv_nmos[ids]
print @n.xlc.nsg13_lv_nmos[vds]
print @n.xlc.nsg13_lv_nmos[vgs]
print @n.xlc.nsg13_lv_nmos[vdss]
print @n.xlc.nsg13_lv_nmos[gm]
print @n.xlc.nsg13_lv_nmos[gds]
print @n.xlc.nsg13_lv_nmos[gmb]
print @n.xlc.nsg13_lv_nmos[cgg]
print @n.xlc.nsg13_lv_nmos[vth]
print @n.xlc.nsg13_lv_nmos[gjd]
print @n.xl.nsg13_lv_nmos[ids]
print @n.xl.nsg13_lv_nmos[vds]
print @n.xl.nsg13_lv_nmos[vgs]
print @n.xl.nsg13_lv_nmos[vdss]
print @n.xl.nsg13_lv_nmos[gm]
print @n.xl.nsg13_lv_nmos[gds]
print @n.xl.nsg13_lv_nmos[gmb]
print @n.xl.nsg13_lv_nmos[cgg]
print @n.xl.nsg13_lv_nmos[vth]
print @n.xl.nsg13_lv_nmos[gjd]
print @n.xnb2.nsg13_lv_nmos[ids]
print @n.xnb2.nsg13_lv_nmos[vds]
print @n.xnb2.nsg13_lv_nmos[vgs]
print @n.xnb2.nsg13_lv_nmos[vdss]
print @n.xnb2.nsg13_lv_nmos[gm]
print @n.xnb2.nsg13_lv_nmos[gds]
print @n.xnb2.nsg13_lv_nmos[gmb]
print @n.xnb2.nsg13_lv_nmos[cgg]
print @n.xnb2.nsg13_lv_nmos[vth]
print @n.xnb2.nsg13_lv_nmos[gjd]
print @n.xnb1.nsg13_lv_nmos[ids]
print @n.xnb1.nsg13_lv_nmos[vds]
print @n.xnb1.nsg13_lv_nmos[vgs]
print @n.xnb1.nsg13_lv_nmos[vdss]
print @n.xnb1.nsg13_lv_nmos[gm]
print @n.xnb1.nsg13_lv_nmos[gds]
print @n.xnb1.nsg13_lv_nmos[gmb]
print @n.xnb1.nsg13_lv_nmos[cgg]
print @n.xnb1.nsg13_lv_nmos[vth]
print @n.xnb1.nsg13_lv_nmos[gjd]
alter vout ac = 1
ac lin 1 1 1
let gout_dc = real(i(vsense))
let gain_dc = db(mag(v(bo)/v(a)))
print gout_dc gain_dc
ac lin 1 100 100
let gout_100 = real(i(vsense))
let gain_100 = db(mag(v(bo)/v(a)))
print gout_100 gain_100
alter vout ac = 0
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata ixr_fast_hot_low_mod1_tv.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata ixr_fast_hot_low_mod1_ti.dat ti
alter iinj ac = 0
dc vout 0.7300 0.8300 0.002
wrdata ixr_fast_hot_low_mod_flat.dat i(vsense) v(a)
echo CASE bud 0 0.8300
alter rb_xtop = 2.0264e+06
alter rb_xcas = 3.11924e+06
alter rb_xg1 = 2.2643e+08
alter rb_xg2 = 2.29196e+08
alter rb_xs = 6.55609e+07
alter vout dc = 0.8300
op
let vsd_top = v(vdd) - v(a)
let iout = -i(vsense)
let ibooster = @n.xk1.nsg13_lv_nmos[ids] + @n.xk2.nsg13_lv_nmos[ids] + @n.xl.nsg13_lv_nmos[ids] + @n.xnb1.nsg13_lv_nmos[ids]
print vsd_top iout ibooster v(bo)
print @n.xtop.nsg13_lv_pmos[ids]
print @n.xtop.nsg13_lv_pmos[vds]
print @n.xtop.nsg13_lv_pmos[vgs]
print @n.xtop.nsg13_lv_pmos[vdss]
print @n.xtop.nsg13_lv_pmos[gm]
print @n.xtop.nsg13_lv_pmos[gds]
print @n.xtop.nsg13_lv_pmos[gmb]
print @n.xtop.nsg13_lv_pmos[cgg]
print @n.xtop.nsg13_lv_pmos[vth]
print @n.xtop.nsg13_lv_pmos[gjd]
print @n.xcas.nsg13_lv_pmos[ids]
print @n.xcas.nsg13_lv_pmos[vds]
print @n.xcas.nsg13_lv_pmos[vgs]
print @n.xcas.nsg13_lv_pmos[vdss]
print @n.xcas.nsg13_lv_pmos[gm]
print @n.xcas.nsg13_lv_pmos[gds]
print @n.xcas.nsg13_lv_pmos[gmb]
print @n.xcas.nsg13_lv_pmos[cgg]
print @n.xcas.nsg13_lv_pmos[vth]
print @n.xcas.nsg13_lv_pmos[gjd]
print @n.xg1.nsg13_lv_pmos[ids]
print @n.xg1.nsg13_lv_pmos[vds]
print @n.xg1.nsg13_lv_pmos[vgs]
print @n.xg1.nsg13_lv_pmos[vdss]
print @n.xg1.nsg13_lv_pmos[gm]
print @n.xg1.nsg13_lv_pmos[gds]
print @n.xg1.nsg13_lv_pmos[gmb]
print @n.xg1.nsg13_lv_pmos[cgg]
print @n.xg1.nsg13_lv_pmos[vth]
print @n.xg1.nsg13_lv_pmos[gjd]
print @n.xg2.nsg13_lv_pmos[ids]
print @n.xg2.nsg13_lv_pmos[vds]
print @n.xg2.nsg13_lv_pmos[vgs]
print @n.xg2.nsg13_lv_pmos[vdss]
print @n.xg2.nsg13_lv_pmos[gm]
print @n.xg2.nsg13_lv_pmos[gds]
print @n.xg2.nsg13_lv_pmos[gmb]
print @n.xg2.nsg13_lv_pmos[cgg]
print @n.xg2.nsg13_lv_pmos[vth]
print @n.xg2.nsg13_lv_pmos[gjd]
print @n.xk1c.nsg13_lv_nmos[ids]
print @n.xk1c.nsg13_lv_nmos[vds]
print @n.xk1c.nsg13_lv_nmos[vgs]
print @n.xk1c.nsg13_lv_nmos[vdss]
print @n.xk1c.nsg13_lv_nmos[gm]
print @n.xk1c.nsg13_lv_nmos[gds]
print @n.xk1c.nsg13_lv_nmos[gmb]
print @n.xk1c.nsg13_lv_nmos[cgg]
print @n.xk1c.nsg13_lv_nmos[vth]
print @n.xk1c.nsg13_lv_nmos[gjd]
print @n.xk1.nsg13_lv_nmos[ids]
print @n.xk1.nsg13_lv_nmos[vds]
print @n.xk1.nsg13_lv_nmos[vgs]
print @n.xk1.nsg13_lv_nmos[vdss]
print @n.xk1.nsg13_lv_nmos[gm]
print @n.xk1.nsg13_lv_nmos[gds]
print @n.xk1.nsg13_lv_nmos[gmb]
print @n.xk1.nsg13_lv_nmos[cgg]
print @n.xk1.nsg13_lv_nmos[vth]
print @n.xk1.nsg13_lv_nmos[gjd]
print @n.xk2c.nsg13_lv_nmos[ids]
print @n.xk2c.nsg13_lv_nmos[vds]
print @n.xk2c.nsg13_lv_nmos[vgs]
print @n.xk2c.nsg13_lv_nmos[vdss]
print @n.xk2c.nsg13_lv_nmos[gm]
print @n.xk2c.nsg13_lv_nmos[gds]
print @n.xk2c.nsg13_lv_nmos[gmb]
print @n.xk2c.nsg13_lv_nmos[cgg]
print @n.xk2c.nsg13_lv_nmos[vth]
print @n.xk2c.nsg13_lv_nmos[gjd]
print @n.xk2.nsg13_lv_nmos[ids]
print @n.xk2.nsg13_lv_nmos[vds]
print @n.xk2.nsg13_lv_nmos[vgs]
print @n.xk2.nsg13_lv_nmos[vdss]
print @n.xk2.nsg13_lv_nmos[gm]
print @n.xk2.nsg13_lv_nmos[gds]
print @n.xk2.nsg13_lv_nmos[gmb]
print @n.xk2.nsg13_lv_nmos[cgg]
print @n.xk2.nsg13_lv_nmos[vth]
print @n.xk2.nsg13_lv_nmos[gjd]
print @n.xs.nsg13_lv_pmos[ids]
print @n.xs.nsg13_lv_pmos[vds]
print @n.xs.nsg13_lv_pmos[vgs]
print @n.xs.nsg13_lv_pmos[vdss]
print @n.xs.nsg13_lv_pmos[gm]
print @n.xs.nsg13_lv_pmos[gds]
print @n.xs.nsg13_lv_pmos[gmb]
print @n.xs.nsg13_lv_pmos[cgg]
print @n.xs.nsg13_lv_pmos[vth]
print @n.xs.nsg13_lv_pmos[gjd]
print @n.xlc.nsg13_lv_nmos[ids]
print @n.xlc.nsg13_lv_nmos[vds]
print @n.xlc.nsg13_lv_nmos[vgs]
print @n.xlc.nsg13_lv_nmos[vdss]
print @n.xlc.nsg13_lv_nmos[gm]
print @n.xlc.nsg13_lv_nmos[gds]
print @n.xlc.nsg13_lv_nmos[gmb]
print @n.xlc.nsg13_lv_nmos[cgg]
print @n.xlc.nsg13_lv_nmos[vth]
print @n.xlc.nsg13_lv_nmos[gjd]
print @n.xl.nsg13_lv_nmos[ids]
print @n.xl.nsg13_lv_nmos[vds]
print @n.xl.nsg13_lv_nmos[vgs]
print @n.xl.nsg13_lv_nmos[vdss]
print @n.xl.nsg13_lv_nmos[gm]
print @n.xl.nsg13_lv_nmos[gds]
print @n.xl.nsg13_lv_nmos[gmb]
print @n.xl.nsg13_lv_nmos[cgg]
print @n.xl.nsg13_lv_nmos[vth]
print @n.xl.nsg13_lv_nmos[gjd]
print @n.xnb2.nsg13_lv_nmos[ids]
print @n.xnb2.nsg13_lv_nmos[vds]
print @n.xnb2.nsg13_lv_nmos[vgs]
print @n.xnb2.nsg13_lv_nmos[vdss]
print @n.xnb2.nsg13_lv_nmos[gm]
print @n.xnb2.nsg13_lv_nmos[gds]
print @n.xnb2.nsg13_lv_nmos[gmb]
print @n.xnb2.nsg13_lv_nmos[cgg]
print @n.xnb2.nsg13_lv_nmos[vth]
print @n.xnb2.nsg13_lv_nmos[gjd]
print @n.xnb1.nsg13_lv_nmos[ids]
print @n.xnb1.nsg13_lv_nmos[vds]
print @n.xnb1.nsg13_lv_nmos[vgs]
print @n.xnb1.nsg13_lv_nmos[vdss]
print @n.xnb1.nsg13_lv_nmos[gm]
print @n.xnb1.nsg13_lv_nmos[gds]
print @n.xnb1.nsg13_lv_nmos[gmb]
print @n.xnb1.nsg13_lv_nmos[cgg]
print @n.xnb1.nsg13_lv_nmos[vth]
print @n.xnb1.nsg13_lv_nmos[gjd]
alter vout ac = 1
ac lin 1 1 1
let gout_dc = real(i(vsense))
let gain_dc = db(mag(v(bo)/v(a)))
print gout_dc gain_dc
ac lin 1 100 100
let gout_100 = real(i(vsense))
let gain_100 = db(mag(v(bo)/v(a)))
print gout_100 gain_100
alter vout ac = 0
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata ixr_fast_hot_low_bud0_tv.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata ixr_fast_hot_low_bud0_ti.dat ti
alter iinj ac = 0
echo CASE bud 1 0.7300
alter rb_xtop = 2.0264e+06
alter rb_xcas = 3.37434e+06
alter rb_xg1 = 2.26497e+08
alter rb_xg2 = 2.29196e+08
alter rb_xs = 6.53935e+07
alter vout dc = 0.7300
op
let vsd_top = v(vdd) - v(a)
let iout = -i(vsense)
let ibooster = @n.xk1.nsg13_lv_nmos[ids] + @n.xk2.nsg13_lv_nmos[ids] + @n.xl.nsg13_lv_nmos[ids] + @n.xnb1.nsg13_lv_nmos[ids]
print vsd_top iout ibooster v(bo)
print @n.xtop.nsg13_lv_pmos[ids]
print @n.xtop.nsg13_lv_pmos[vds]
print @n.xtop.nsg13_lv_pmos[vgs]
print @n.xtop.nsg13_lv_pmos[vdss]
print @n.xtop.nsg13_lv_pmos[gm]
print @n.xtop.nsg13_lv_pmos[gds]
print @n.xtop.nsg13_lv_pmos[gmb]
print @n.xtop.nsg13_lv_pmos[cgg]
print @n.xtop.nsg13_lv_pmos[vth]
print @n.xtop.nsg13_lv_pmos[gjd]
print @n.xcas.nsg13_lv_pmos[ids]
print @n.xcas.nsg13_lv_pmos[vds]
print @n.xcas.nsg13_lv_pmos[vgs]
print @n.xcas.nsg13_lv_pmos[vdss]
print @n.xcas.nsg13_lv_pmos[gm]
print @n.xcas.nsg13_lv_pmos[gds]
print @n.xcas.nsg13_lv_pmos[gmb]
print @n.xcas.nsg13_lv_pmos[cgg]
print @n.xcas.nsg13_lv_pmos[vth]
print @n.xcas.nsg13_lv_pmos[gjd]
print @n.xg1.nsg13_lv_pmos[ids]
print @n.xg1.nsg13_lv_pmos[vds]
print @n.xg1.nsg13_lv_pmos[vgs]
print @n.xg1.nsg13_lv_pmos[vdss]
print @n.xg1.nsg13_lv_pmos[gm]
print @n.xg1.nsg13_lv_pmos[gds]
print @n.xg1.nsg13_lv_pmos[gmb]
print @n.xg1.nsg13_lv_pmos[cgg]
print @n.xg1.nsg13_lv_pmos[vth]
print @n.xg1.nsg13_lv_pmos[gjd]
print @n.xg2.nsg13_lv_pmos[ids]
print @n.xg2.nsg13_lv_pmos[vds]
print @n.xg2.nsg13_lv_pmos[vgs]
print @n.xg2.nsg13_lv_pmos[vdss]
print @n.xg2.nsg13_lv_pmos[gm]
print @n.xg2.nsg13_lv_pmos[gds]
print @n.xg2.nsg13_lv_pmos[gmb]
print @n.xg2.nsg13_lv_pmos[cgg]
print @n.xg2.nsg13_lv_pmos[vth]
print @n.xg2.nsg13_lv_pmos[gjd]
print @n.xk1c.nsg13_lv_nmos[ids]
print @n.xk1c.nsg13_lv_nmos[vds]
print @n.xk1c.nsg13_lv_nmos[vgs]
print @n.xk1c.nsg13_lv_nmos[vdss]
print @n.xk1c.nsg13_lv_nmos[gm]
print @n.xk1c.nsg13_lv_nmos[gds]
print @n.xk1c.nsg13_lv_nmos[gmb]
print @n.xk1c.nsg13_lv_nmos[cgg]
print @n.xk1c.nsg13_lv_nmos[vth]
print @n.xk1c.nsg13_lv_nmos[gjd]
print @n.xk1.nsg13_lv_nmos[ids]
print @n.xk1.nsg13_lv_nmos[vds]
print @n.xk1.nsg13_lv_nmos[vgs]
print @n.xk1.nsg13_lv_nmos[vdss]
print @n.xk1.nsg13_lv_nmos[gm]
print @n.xk1.nsg13_lv_nmos[gds]
print @n.xk1.nsg13_lv_nmos[gmb]
print @n.xk1.nsg13_lv_nmos[cgg]
print @n.xk1.nsg13_lv_nmos[vth]
print @n.xk1.nsg13_lv_nmos[gjd]
print @n.xk2c.nsg13_lv_nmos[ids]
print @n.xk2c.nsg13_lv_nmos[vds]
print @n.xk2c.nsg13_lv_nmos[vgs]
print @n.xk2c.nsg13_lv_nmos[vdss]
print @n.xk2c.nsg13_lv_nmos[gm]
print @n.xk2c.nsg13_lv_nmos[gds]
print @n.xk2c.nsg13_lv_nmos[gmb]
print @n.xk2c.nsg13_lv_nmos[cgg]
print @n.xk2c.nsg13_lv_nmos[vth]
print @n.xk2c.nsg13_lv_nmos[gjd]
print @n.xk2.nsg13_lv_nmos[ids]
print @n.xk2.nsg13_lv_nmos[vds]
print @n.xk2.nsg13_lv_nmos[vgs]
print @n.xk2.nsg13_lv_nmos[vdss]
print @n.xk2.nsg13_lv_nmos[gm]
print @n.xk2.nsg13_lv_nmos[gds]
print @n.xk2.nsg13_lv_nmos[gmb]
print @n.xk2.nsg13_lv_nmos[cgg]
print @n.xk2.nsg13_lv_nmos[vth]
print @n.xk2.nsg13_lv_nmos[gjd]
print @n.xs.nsg13_lv_pmos[ids]
print @n.xs.nsg13_lv_pmos[vds]
print @n.xs.nsg13_lv_pmos[vgs]
print @n.xs.nsg13_lv_pmos[vdss]
print @n.xs.nsg13_lv_pmos[gm]
print @n.xs.nsg13_lv_pmos[gds]
print @n.xs.nsg13_lv_pmos[gmb]
print @n.xs.nsg13_lv_pmos[cgg]
print @n.xs.nsg13_lv_pmos[vth]
print @n.xs.nsg13_lv_pmos[gjd]
print @n.xlc.nsg13_lv_nmos[ids]
print @n.xlc.nsg13_lv_nmos[vds]
print @n.xlc.nsg13_lv_nmos[vgs]
print @n.xlc.nsg13_lv_nmos[vdss]
print @n.xlc.nsg13_lv_nmos[gm]
print @n.xlc.nsg13_lv_nmos[gds]
print @n.xlc.nsg13_lv_nmos[gmb]
print @n.xlc.nsg13_lv_nmos[cgg]
print @n.xlc.nsg13_lv_nmos[vth]
print @n.xlc.nsg13_lv_nmos[gjd]
print @n.xl.nsg13_lv_nmos[ids]
print @n.xl.nsg13_lv_nmos[vds]
print @n.xl.nsg13_lv_nmos[vgs]
print @n.xl.nsg13_lv_nmos[vdss]
print @n.xl.nsg13_lv_nmos[gm]
print @n.xl.nsg13_lv_nmos[gds]
print @n.xl.nsg13_lv_nmos[gmb]
print @n.xl.nsg13_lv_nmos[cgg]
print @n.xl.nsg13_lv_nmos[vth]
print @n.xl.nsg13_lv_nmos[gjd]
print @n.xnb2.nsg13_lv_nmos[ids]
print @n.xnb2.nsg13_lv_nmos[vds]
print @n.xnb2.nsg13_lv_nmos[vgs]
print @n.xnb2.nsg13_lv_nmos[vdss]
print @n.xnb2.nsg13_lv_nmos[gm]
print @n.xnb2.nsg13_lv_nmos[gds]
print @n.xnb2.nsg13_lv_nmos[gmb]
print @n.xnb2.nsg13_lv_nmos[cgg]
print @n.xnb2.nsg13_lv_nmos[vth]
print @n.xnb2.nsg13_lv_nmos[gjd]
print @n.xnb1.nsg13_lv_nmos[ids]
print @n.xnb1.nsg13_lv_nmos[vds]
print @n.xnb1.nsg13_lv_nmos[vgs]
print @n.xnb1.nsg13_lv_nmos[vdss]
print @n.xnb1.nsg13_lv_nmos[gm]
print @n.xnb1.nsg13_lv_nmos[gds]
print @n.xnb1.nsg13_lv_nmos[gmb]
print @n.xnb1.nsg13_lv_nmos[cgg]
print @n.xnb1.nsg13_lv_nmos[vth]
print @n.xnb1.nsg13_lv_nmos[gjd]
alter vout ac = 1
ac lin 1 1 1
let gout_dc = real(i(vsense))
let gain_dc = db(mag(v(bo)/v(a)))
print gout_dc gain_dc
ac lin 1 100 100
let gout_100 = real(i(vsense))
let gain_100 = db(mag(v(bo)/v(a)))
print gout_100 gain_100
alter vout ac = 0
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata ixr_fast_hot_low_bud1_tv.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata ixr_fast_hot_low_bud1_ti.dat ti
alter iinj ac = 0
dc vout 0.7300 0.8300 0.002
wrdata ixr_fast_hot_low_bud_flat.dat i(vsense) v(a)
alter rb_xtop = 1e15
alter rb_xcas = 1e15
alter rb_xg1 = 1e15
alter rb_xg2 = 1e15
alter rb_xs = 1e15
alter vout dc = 0.8300
tran 20n 100u 0 20n
wrdata ixr_fast_hot_low_start.dat v(vdd) v(a) v(bo) i(vsense)
.endc
.end
