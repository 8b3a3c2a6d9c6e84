* Case 1 of the second review: VGS of one M1 unit at 0.4 uA and VDS = 0.3 V

* The source sits at 0.6 V, near the top of the swing at IP. With Vb at 0.6 V
* the bulk is on the source (isolated p-well, VSB = 0), with Vb at 0 V it is
* on VSS (VSB = 0.6 V). ngspice loads one .lib corner per circuit, so the
* control block writes the same bench for ff and tt into bench_ff.cir and
* bench_tt.cir and sources them. Run it in a scratch folder with the kit's
* .spiceinit beside it and PDK=ihp-sg13g2 set.

.lib cornerMOSlv.lib mos_ss
.temp -40

Vs s 0 0.6
Vb b 0 0.6
Vd d s 0.3
Vgs g s 0.3
XM1 d g s b sg13_lv_nmos w=10u l=4u ng=2

.control
set num_threads=1

* ss, -40 C, bulk on source
alter vb dc=0.6
dc vgs 0 0.9 0.5m
let id = -i(vd)
let gmid = deriv(id)/id
meas dc vgs_a when id=0.4u
meas dc gmid_a find gmid when id=0.4u
set vgs_a = $&vgs_a
set gmid_a = $&gmid_a
alter vgs dc=$&vgs_a
op
let id_op_a = -i(vd)
let gmid_op_a = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[ids]
set id_op_a = $&id_op_a
set gmid_op_a = $&gmid_op_a

* ss, -40 C, bulk on VSS
alter vb dc=0
dc vgs 0 0.9 0.5m
let id = -i(vd)
let gmid = deriv(id)/id
meas dc vgs_b when id=0.4u
meas dc gmid_b find gmid when id=0.4u
set vgs_b = $&vgs_b
set gmid_b = $&gmid_b
alter vgs dc=$&vgs_b
op
let id_op_b = -i(vd)
let gmid_op_b = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[ids]
set id_op_b = $&id_op_b
set gmid_op_b = $&gmid_op_b

* ff, 125 C, bulk on source
echo "* M1 unit, ff, 125 C" > bench_ff.cir
echo ".lib cornerMOSlv.lib mos_ff" >> bench_ff.cir
echo ".temp 125" >> bench_ff.cir
echo "Vs s 0 0.6" >> bench_ff.cir
echo "Vb b 0 0.6" >> bench_ff.cir
echo "Vd d s 0.3" >> bench_ff.cir
echo "Vgs g s 0.3" >> bench_ff.cir
echo "XM1 d g s b sg13_lv_nmos w=10u l=4u ng=2" >> bench_ff.cir
echo ".end" >> bench_ff.cir
source bench_ff.cir
dc vgs 0 0.9 0.5m
let id = -i(vd)
let gmid = deriv(id)/id
meas dc vgs_c when id=0.4u
meas dc gmid_c find gmid when id=0.4u
set vgs_c = $&vgs_c
set gmid_c = $&gmid_c
alter vgs dc=$&vgs_c
op
let id_op_c = -i(vd)
let gmid_op_c = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[ids]
set id_op_c = $&id_op_c
set gmid_op_c = $&gmid_op_c

* tt, 27 C, bulk on source
echo "* M1 unit, tt, 27 C" > bench_tt.cir
echo ".lib cornerMOSlv.lib mos_tt" >> bench_tt.cir
echo ".temp 27" >> bench_tt.cir
echo "Vs s 0 0.6" >> bench_tt.cir
echo "Vb b 0 0.6" >> bench_tt.cir
echo "Vd d s 0.3" >> bench_tt.cir
echo "Vgs g s 0.3" >> bench_tt.cir
echo "XM1 d g s b sg13_lv_nmos w=10u l=4u ng=2" >> bench_tt.cir
echo ".end" >> bench_tt.cir
source bench_tt.cir
dc vgs 0 0.9 0.5m
let id = -i(vd)
let gmid = deriv(id)/id
meas dc vgs_d when id=0.4u
meas dc gmid_d find gmid when id=0.4u
set vgs_d = $&vgs_d
set gmid_d = $&gmid_d
alter vgs dc=$&vgs_d
op
let id_op_d = -i(vd)
let gmid_op_d = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[ids]
set id_op_d = $&id_op_d
set gmid_op_d = $&gmid_op_d

echo "vgs_ss_m40_vsb0 = $vgs_a"
echo "gmid_ss_m40_vsb0 = $gmid_a"
echo "gmid_op_ss_m40_vsb0 = $gmid_op_a"
echo "id_op_ss_m40_vsb0 = $id_op_a"
echo "vgs_ss_m40_vsb06 = $vgs_b"
echo "gmid_ss_m40_vsb06 = $gmid_b"
echo "gmid_op_ss_m40_vsb06 = $gmid_op_b"
echo "id_op_ss_m40_vsb06 = $id_op_b"
echo "vgs_ff_125_vsb0 = $vgs_c"
echo "gmid_ff_125_vsb0 = $gmid_c"
echo "gmid_op_ff_125_vsb0 = $gmid_op_c"
echo "id_op_ff_125_vsb0 = $id_op_c"
echo "vgs_tt_27_vsb0 = $vgs_d"
echo "gmid_tt_27_vsb0 = $gmid_d"
echo "gmid_op_tt_27_vsb0 = $gmid_op_d"
echo "id_op_tt_27_vsb0 = $id_op_d"
.endc

.end
