* Sink bench: capmult_sink and capmult_ip_sink at the DC level and 0.2 V either side, bottom VDS, conductance, booster gain and loop
* One copy of each cell per drain level. The stand-ins are ideal, as in the booster study: the
* supply, the 100 mV reference, 10 nA pulled out of each ibst and the bottom gate vb. The study
* held vb at a fixed level from a separate replica run, because a replica in an ideal loop inside
* the sink deck kept the IP sink's operating point at slow_cold from converging. Here the replicas
* (kit devices of the cells' MBOT sizes, drain at 100 mV) are swept in a first DC pass, the gate
* level at the sink current is read from the sweep and the vb sources are set to it with alter.
* The replica sizes are copied from dowse.cells.sinks and must follow it.
.param level={0.3462 * vdd}
VDD VDD 0 {vdd}
Vref vref 0 0.1
Btemp temperature 0 V=temper

* replicas on one swept gate
Vrg rg 0 0.3
Vrvc rvc 0 0.1
XRvc rvc rg 0 0 sg13_lv_nmos w=0.86u l=4u ng=1
Vrip rip 0 0.1
XRip rip rg 0 0 sg13_lv_nmos w=8.6u l=4u ng=4
Vbvc vbvc 0 0.3
Vbip vbip 0 0.3

* drain levels, each cell on its own sense source
Vdlo dlo 0 {level - 0.2}
Vdmid dmid 0 DC {level} AC 0
Vdhi dhi 0 {level + 0.2}

* capmult_sink
Vdvc1 dlo dvc1 0
Vsvc1 VDD pvc1 0
Ibvc1 ibvc1 0 10n
Xvc1 dvc1 vbvc vref ibvc1 pvc1 0 capmult_sink
Vdvc2 dmid dvc2 0
Vsvc2 VDD pvc2 0
Ibvc2 ibvc2 0 10n
Xvc2 dvc2 vbvc vref ibvc2 pvc2 0 capmult_sink
Vdvc3 dhi dvc3 0
Vsvc3 VDD pvc3 0
Ibvc3 ibvc3 0 10n
Xvc3 dvc3 vbvc vref ibvc3 pvc3 0 capmult_sink

* capmult_ip_sink
Vdip1 dlo dip1 0
Vsip1 VDD pip1 0
Ibip1 ibip1 0 10n
Xip1 dip1 vbip vref ibip1 pip1 0 capmult_ip_sink
Vdip2 dmid dip2 0
Vsip2 VDD pip2 0
Ibip2 ibip2 0 10n
Xip2 dip2 vbip vref ibip2 pip2 0 capmult_ip_sink
Vdip3 dhi dip3 0
Vsip3 VDD pip3 0
Ibip3 ibip3 0 10n
Xip3 dip3 vbip vref ibip3 pip3 0 capmult_ip_sink

* Loop probes at the cascode gates of the DC-level copies. They hang on g until the cut below
* moves the cascode's gate onto gvc and gip.
Vinjvc xvc2.g gvc DC 0 AC 0
Iinjvc 0 gvc DC 0 AC 0
Vinjip xip2.g gip DC 0 AC 0
Iinjip 0 gip DC 0 AC 0

.control
set wr_singlescale

* replica pass
dc vrg 0.05 0.8 0.001
meas dc vbvc_v find v(rg) when i(vrvc)=-4e-7
meas dc vbip_v find v(rg) when i(vrip)=-4e-6
alter vbvc dc = $&vbvc_v
alter vbip dc = $&vbip_v
let sink_vb_mv = vbvc_v * 1e3
let ipsink_vb_mv = vbip_v * 1e3
echo "sink_vb_mv = $&sink_vb_mv"
echo "ipsink_vb_mv = $&ipsink_vb_mv"

* operating point
op
let celsius = v(temperature)
let low = v(dlo)
let high = v(dhi)
set celsius = $&celsius
set low = $&low
set high = $&high
let sink_vds_low_mv = v(xvc1.a) * 1e3
let sink_vds_mv = v(xvc2.a) * 1e3
let sink_vds_high_mv = v(xvc3.a) * 1e3
let sink_current_ua = i(vdvc2) * 1e6
let sink_booster_na = max(max(i(vsvc1), i(vsvc2)), i(vsvc3)) * 1e9
let ipsink_vds_low_mv = v(xip1.a) * 1e3
let ipsink_vds_mv = v(xip2.a) * 1e3
let ipsink_vds_high_mv = v(xip3.a) * 1e3
let ipsink_current_ua = i(vdip2) * 1e6
let ipsink_booster_na = max(max(i(vsip1), i(vsip2)), i(vsip3)) * 1e9
echo "sink_vds_low_mv = $&sink_vds_low_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "sink_vds_high_mv = $&sink_vds_high_mv"
echo "sink_current_ua = $&sink_current_ua"
echo "sink_booster_na = $&sink_booster_na"
echo "ipsink_vds_low_mv = $&ipsink_vds_low_mv"
echo "ipsink_vds_mv = $&ipsink_vds_mv"
echo "ipsink_vds_high_mv = $&ipsink_vds_high_mv"
echo "ipsink_current_ua = $&ipsink_current_ua"
echo "ipsink_booster_na = $&ipsink_booster_na"

* conductance and booster gain at 0.1 Hz, drain driven
alter vdmid ac = 1
ac lin 1 0.1 0.1
let sink_g_ps = real(i(vdvc2)) * 1e12
let ipsink_g_ps = real(i(vdip2)) * 1e12
let sink_gain_db = db(mag(v(xvc2.g)) / mag(v(xvc2.a)))
let ipsink_gain_db = db(mag(v(xip2.g)) / mag(v(xip2.a)))
echo "sink_g_ps = $&sink_g_ps"
echo "ipsink_g_ps = $&ipsink_g_ps"
echo "sink_gain_db = $&sink_gain_db"
echo "ipsink_gain_db = $&ipsink_gain_db"
alter vdmid ac = 0

* current over the swing
dc vdmid $low $high 0.002
let sink_spread_na = (vecmax(i(vdvc2)) - vecmin(i(vdvc2))) * 1e9
let ipsink_spread_na = (vecmax(i(vdip2)) - vecmin(i(vdip2))) * 1e9
echo "sink_spread_na = $&sink_spread_na"
echo "ipsink_spread_na = $&ipsink_spread_na"

* Loop cut. ngspice cannot open a net inside a subcircuit, so the flattened circuit is written
* out, the cascode's gate is moved from g onto the probe's far side on every device line whose
* drain is the cell's drain net and whose gate is g, and the result is loaded again. The
* extraction writes some fingers with drain and source swapped, so both orders are moved, and the
* post fails if any such line is left. The listing keeps neither the temperature nor the options,
* so both are set again.
listing runnable > sink_flat.cir
shell cp sink_flat.cir sink_cut.cir
shell sed -i -e "s/ dvc2 xvc2.g / dvc2 gvc /" -e "s/ xvc2.g dvc2 / gvc dvc2 /" -e "s/ dip2 xip2.g / dip2 gip /" -e "s/ xip2.g dip2 / gip dip2 /" sink_cut.cir
shell grep -c " dvc2 gvc " sink_cut.cir
shell grep -c " dip2 gip " sink_cut.cir
source sink_cut.cir
option temp = $celsius
option gmin = 1e-15
op
let sink_cut_vds_mv = v(xvc2.a) * 1e3
let ipsink_cut_vds_mv = v(xip2.a) * 1e3
echo "sink_cut_vds_mv = $&sink_cut_vds_mv"
echo "ipsink_cut_vds_mv = $&ipsink_cut_vds_mv"

* voltage, then current injection
alter vinjvc ac = 1
alter vinjip ac = 1
ac dec 40 1 1g
let tv = -v(xvc2.g) / v(gvc)
wrdata sink_tv.dat tv
let tv = -v(xip2.g) / v(gip)
wrdata ipsink_tv.dat tv
alter vinjvc ac = 0
alter vinjip ac = 0
alter iinjvc ac = 1
alter iinjip ac = 1
ac dec 40 1 1g
let ti = -i(vinjvc) / (i(vinjvc) + 1)
wrdata sink_ti.dat ti
let ti = -i(vinjip) / (i(vinjip) + 1)
wrdata ipsink_ti.dat ti
.endc
.end
