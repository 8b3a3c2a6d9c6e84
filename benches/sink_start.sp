* Sink start-up bench: supply and every stand-in ramped from 0 in 10 us, then the capmult_sink current with its drain driven 200 mV peak at 10 kHz
* One copy of each cell with the drain at the DC level. The stand-ins are ideal, as in the sink
* bench: the supply, the 100 mV reference, 10 nA out of ibst and the bottom gate, whose level comes
* from a DC sweep of replicas of the cells' MBOT at 100 mV (sizes copied from dowse.cells.sinks).
* Every stand-in is a controlled source scaled by v(VDD)/vdd, so it ramps with the supply. The
* ramp runs from every node at 0 (uic). A second copy of capmult_sink on steady sources has its
* drain driven at 10 kHz, and its current goes to sink_thd.dat for the post script.
.param level={0.3462 * vdd}
.param vbvc=0.3 vbip=0.3
VDD VDD 0 DC {vdd} PWL(0 0 10u {vdd})
Eref vref 0 VDD 0 {0.1 / vdd}
Gbvc ibvc 0 VDD 0 {10n / vdd}
Gbip ibip 0 VDD 0 {10n / vdd}
Bvbvc vbvc 0 V={vbvc} * v(VDD) / {vdd}
Bvbip vbip 0 V={vbip} * v(VDD) / {vdd}
Ed d 0 VDD 0 0.3462
Vdvc d dvc 0
Vdip d dip 0
Xvc dvc vbvc vref ibvc VDD 0 capmult_sink
Xip dip vbip vref ibip VDD 0 capmult_ip_sink

* replicas on one swept gate
Vrg rg 0 0.3
Vrvc rvc 0 0.1
XRvc rvc rg 0 0 sg13_lv_nmos w=0.86u l=4u ng=1
Vrip rip 0 0.1
XRip rip rg 0 0 sg13_lv_nmos w=8.6u l=4u ng=4

* drain driven at 10 kHz, steady sources
Vsteady vdds 0 {vdd}
Vrefs vrefs 0 0.1
Ibt ibt 0 10n
Bvbt vbt 0 V={vbvc}
Vdrive dt 0 SIN({level} 0.2 10k)
Vdt dt dtc 0
Xt dtc vbt vrefs ibt vdds 0 capmult_sink

.control
set wr_singlescale
dc vrg 0.05 0.8 0.001
meas dc vbvc_v find v(rg) when i(vrvc)=-4e-7
meas dc vbip_v find v(rg) when i(vrip)=-4e-6
alterparam vbvc = $&vbvc_v
alterparam vbip = $&vbip_v
reset

tran 20n 60u 0 50n uic
meas tran sink_end find v(xvc.a) at=60u
meas tran ipsink_end find v(xip.a) at=60u
meas tran sink_pp pp v(xvc.a) from=50u to=60u
meas tran ipsink_pp pp v(xip.a) from=50u to=60u
let sink_start_vds_mv = sink_end * 1e3
let ipsink_start_vds_mv = ipsink_end * 1e3
let sink_start_pp_mv = sink_pp * 1e3
let ipsink_start_pp_mv = ipsink_pp * 1e3
echo "sink_start_vds_mv = $&sink_start_vds_mv"
echo "ipsink_start_vds_mv = $&ipsink_start_vds_mv"
echo "sink_start_pp_mv = $&sink_start_pp_mv"
echo "ipsink_start_pp_mv = $&ipsink_start_pp_mv"

tran 20n 300u 0 20n
linearize
wrdata sink_thd.dat i(vdt)
.endc
.end
