* regulated sink, PMOS-input folded cascode booster, PMOS second stage, 12x12 um to the fold, vc sink, slow_cold: drain driven 200 mV peak at 10 kHz
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp -40
.option gmin=1e-15
.param kg=0
vdd vdd 0 1.08
* sink: cascode over bottom, output at the DC level of vc
vout out 0 sin(0.3739 0.2 10k)
vsense out sd 0
xc sd cg a 0 sg13_lv_nmos w=2.2u l=4u ng=1
xb a rg 0 0 sg13_lv_nmos w=0.86u l=4u ng=1
* bottom gate at the level where a replica at VDS = 100 mV carries the sink current
vrg rg 0 0.388285
vddb vddb 0 1.08
vref ref 0 0.1
xbst a ref cg vddb 0 booster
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
.ends
.control
set num_threads=1
option noinit
set wr_singlescale
tran 20n 300u 0 20n
linearize
wrdata fc12_vc_slow_cold_thd.dat i(vsense) v(a)
.endc
.end
