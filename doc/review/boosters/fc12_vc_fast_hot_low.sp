* regulated sink, PMOS-input folded cascode booster, PMOS second stage, 12x12 um to the fold, vc sink, fast_hot_low: bottom VDS, gain, conductance, loop both ways, DC sweep
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp 125
.option gmin=1e-15
.param kg=0
vdd vdd 0 1.08
* sink: cascode over bottom, output at the DC level of vc
vout out 0 dc 0.3739 ac 0
vsense out sd 0
xc sd cg a 0 sg13_lv_nmos w=2.2u l=4u ng=1
xb a rg 0 0 sg13_lv_nmos w=0.86u l=4u ng=1
* bottom gate at the level where a replica at VDS = 100 mV carries the sink current
vrg rg 0 0.237712
* booster on its own supply, ideal 100 mV reference
vddb vddb 0 1.08
vref ref 0 0.1
xbst a ref bo vddb 0 booster
* loop probe between booster output and cascode gate
vinj bo cgm dc 0 ac 0
vix cgm cg 0
iinj 0 cg dc 0 ac 0
.subckt booster inp ref out vdd vss
* PMOS bias: 10 nA through two stacked PMOS diodes (pb1, pbc)
ibias pbc vss dc 10n
xpb1 pb1 pb1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xpb2 pbc pbc pb1 vdd sg13_lv_pmos w=1u l=8u ng=1
* NMOS sink bias: 10 nA into a diode whose drain is cascoded at nbc, so it runs at the fold sinks' VDS
xpb3 nb pb1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xnb2 nb nbc nby vss sg13_lv_nmos w=2.5u l=8u ng=1
xnb1 nby nb vss vss sg13_lv_nmos w=1u l=16u ng=1
* NMOS cascode bias: 10 nA into a PMOS diode to ground in its own well, which keeps about 0.2 V at 125 C
xpb4 nbc pb1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xnbd vss vss nbc nbc sg13_lv_pmos w=0.3u l=8u ng=1
* input pair
xpt t pb1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xp1 f1 inp t vdd sg13_lv_pmos w=0.5u l=8u ng=1
xp2 f2 ref t vdd sg13_lv_pmos w=0.5u l=8u ng=1
* fold sinks and NMOS cascodes
xn1 f1 nb vss vss sg13_lv_nmos w=2u l=16u ng=1
xn2 f2 nb vss vss sg13_lv_nmos w=2u l=16u ng=1
xn3 m1 nbc f1 vss sg13_lv_nmos w=8u l=8u ng=4
xn4 n1 nbc f2 vss sg13_lv_nmos w=8u l=8u ng=4
* cascoded PMOS mirror, diode side at m1
xp5 s5 m1 vdd vdd sg13_lv_pmos w=0.3u l=12u ng=1
xp7 m1 pbc s5 vdd sg13_lv_pmos w=4u l=8u ng=2
xp6 s6 m1 vdd vdd sg13_lv_pmos w=0.3u l=12u ng=1
xp8 n1 pbc s6 vdd sg13_lv_pmos w=4u l=8u ng=2
* second stage: PMOS common source, NMOS sink
xp9 out n1 vdd vdd sg13_lv_pmos w=0.3u l=12u ng=1
xn10 out nb vss vss sg13_lv_nmos w=2u l=16u ng=1
* compensation: output to the fold node on the n1 side
xcc out f2 cap_cmim w=12u l=12u
* PMOS gds budget: kg=1 adds the NMOS gds less the model's own across each PMOS
rgds_xpb1 pb1 vdd r={1/(kg*4.6353e-09 + 1e-21)}
rgds_xpb2 pbc pb1 r={1/(kg*4.6743e-09 + 1e-21)}
rgds_xpb3 nb vdd r={1/(kg*2.1668e-09 + 1e-21)}
rgds_xpb4 nbc vdd r={1/(kg*2.5385e-09 + 1e-21)}
rgds_xnbd vss nbc r={1/(kg*3.8323e-09 + 1e-21)}
rgds_xpt t vdd r={1/(kg*2.9417e-09 + 1e-21)}
rgds_xp1 f1 t r={1/(kg*2.4084e-09 + 1e-21)}
rgds_xp2 f2 t r={1/(kg*2.4139e-09 + 1e-21)}
rgds_xp5 s5 vdd r={1/(kg*5.7601e-09 + 1e-21)}
rgds_xp7 m1 s5 r={1/(kg*1.3805e-08 + 1e-21)}
rgds_xp6 s6 vdd r={1/(kg*5.7792e-09 + 1e-21)}
rgds_xp8 n1 s6 r={1/(kg*1.1665e-08 + 1e-21)}
rgds_xp9 out vdd r={1/(kg*3.3708e-09 + 1e-21)}
.ends
.control
set num_threads=1
option noinit
set wr_singlescale
alter vout dc = 0.3739
op
print v(a) v(bo) v(cg) v(rg) i(vsense) i(vddb)
print @n.xbst.xpb1.nsg13_lv_pmos[ids]
print @n.xbst.xpb1.nsg13_lv_pmos[gm]
print @n.xbst.xpb1.nsg13_lv_pmos[gds]
print @n.xbst.xpb1.nsg13_lv_pmos[vds]
print @n.xbst.xpb2.nsg13_lv_pmos[ids]
print @n.xbst.xpb2.nsg13_lv_pmos[gm]
print @n.xbst.xpb2.nsg13_lv_pmos[gds]
print @n.xbst.xpb2.nsg13_lv_pmos[vds]
print @n.xbst.xpb3.nsg13_lv_pmos[ids]
print @n.xbst.xpb3.nsg13_lv_pmos[gm]
print @n.xbst.xpb3.nsg13_lv_pmos[gds]
print @n.xbst.xpb3.nsg13_lv_pmos[vds]
print @n.xbst.xpb4.nsg13_lv_pmos[ids]
print @n.xbst.xpb4.nsg13_lv_pmos[gm]
print @n.xbst.xpb4.nsg13_lv_pmos[gds]
print @n.xbst.xpb4.nsg13_lv_pmos[vds]
print @n.xbst.xnbd.nsg13_lv_pmos[ids]
print @n.xbst.xnbd.nsg13_lv_pmos[gm]
print @n.xbst.xnbd.nsg13_lv_pmos[gds]
print @n.xbst.xnbd.nsg13_lv_pmos[vds]
print @n.xbst.xpt.nsg13_lv_pmos[ids]
print @n.xbst.xpt.nsg13_lv_pmos[gm]
print @n.xbst.xpt.nsg13_lv_pmos[gds]
print @n.xbst.xpt.nsg13_lv_pmos[vds]
print @n.xbst.xp1.nsg13_lv_pmos[ids]
print @n.xbst.xp1.nsg13_lv_pmos[gm]
print @n.xbst.xp1.nsg13_lv_pmos[gds]
print @n.xbst.xp1.nsg13_lv_pmos[vds]
print @n.xbst.xp2.nsg13_lv_pmos[ids]
print @n.xbst.xp2.nsg13_lv_pmos[gm]
print @n.xbst.xp2.nsg13_lv_pmos[gds]
print @n.xbst.xp2.nsg13_lv_pmos[vds]
print @n.xbst.xp5.nsg13_lv_pmos[ids]
print @n.xbst.xp5.nsg13_lv_pmos[gm]
print @n.xbst.xp5.nsg13_lv_pmos[gds]
print @n.xbst.xp5.nsg13_lv_pmos[vds]
print @n.xbst.xp7.nsg13_lv_pmos[ids]
print @n.xbst.xp7.nsg13_lv_pmos[gm]
print @n.xbst.xp7.nsg13_lv_pmos[gds]
print @n.xbst.xp7.nsg13_lv_pmos[vds]
print @n.xbst.xp6.nsg13_lv_pmos[ids]
print @n.xbst.xp6.nsg13_lv_pmos[gm]
print @n.xbst.xp6.nsg13_lv_pmos[gds]
print @n.xbst.xp6.nsg13_lv_pmos[vds]
print @n.xbst.xp8.nsg13_lv_pmos[ids]
print @n.xbst.xp8.nsg13_lv_pmos[gm]
print @n.xbst.xp8.nsg13_lv_pmos[gds]
print @n.xbst.xp8.nsg13_lv_pmos[vds]
print @n.xbst.xp9.nsg13_lv_pmos[ids]
print @n.xbst.xp9.nsg13_lv_pmos[gm]
print @n.xbst.xp9.nsg13_lv_pmos[gds]
print @n.xbst.xp9.nsg13_lv_pmos[vds]
alter vout ac = 1
ac lin 1 0.1 0.1
let adc = mag(v(bo))/mag(v(a))
print adc
ac lin 1 100 100
let gout = real(i(vsense))
let gimg = imag(i(vsense))
let a100 = mag(v(bo))/mag(v(a))
print gout gimg a100
alter vout ac = 0
alter vout dc = 0.3739
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata fc12_vc_fast_hot_low_mod_tv0.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata fc12_vc_fast_hot_low_mod_ti0.dat ti
alter iinj ac = 0
alter vout dc = 0.1739
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata fc12_vc_fast_hot_low_mod_tv1.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata fc12_vc_fast_hot_low_mod_ti1.dat ti
alter iinj ac = 0
alter vout dc = 0.5739
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata fc12_vc_fast_hot_low_mod_tv2.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata fc12_vc_fast_hot_low_mod_ti2.dat ti
alter iinj ac = 0
dc vout 0.1739 0.5739 0.002
wrdata fc12_vc_fast_hot_low_dc.dat i(vsense) v(a)
alterparam kg=1
reset
alter vout dc = 0.3739
op
print v(a) v(bo) v(cg) v(rg) i(vsense) i(vddb)
alter vout ac = 1
ac lin 1 0.1 0.1
let adc = mag(v(bo))/mag(v(a))
print adc
ac lin 1 100 100
let gout = real(i(vsense))
let gimg = imag(i(vsense))
let a100 = mag(v(bo))/mag(v(a))
print gout gimg a100
alter vout ac = 0
alter vout dc = 0.3739
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata fc12_vc_fast_hot_low_bud_tv0.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata fc12_vc_fast_hot_low_bud_ti0.dat ti
alter iinj ac = 0
alter vout dc = 0.1739
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata fc12_vc_fast_hot_low_bud_tv1.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata fc12_vc_fast_hot_low_bud_ti1.dat ti
alter iinj ac = 0
alter vout dc = 0.5739
alter vinj ac = 1
ac dec 40 1 1e9
let tv = -v(bo)/v(cgm)
wrdata fc12_vc_fast_hot_low_bud_tv2.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ti = -i(vix)/(i(vix)+1)
wrdata fc12_vc_fast_hot_low_bud_ti2.dat ti
alter iinj ac = 0
alter vout dc = 0.3739
.endc
.end
