* capmult_a1: written by dowse.cells.a1 from designs/capmult_m9.toml, do not edit
.subckt capmult_a1 inp inn g ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=1.14u l=8u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=0.57u l=8u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=1.21u l=2u ng=1
XMB4 vcn vbp VDD VDD sg13_lv_pmos w=0.48u l=2u ng=1
XMB5 vcn vcn vs VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMB12 vs vs VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XMB6 vcp ibias VSS VSS sg13_lv_nmos w=0.23u l=8u ng=1
XMB7 vcp vcp VDD VDD sg13_lv_pmos w=0.68u l=16u ng=1
XMB10 vrc vbp VDD VDD sg13_lv_pmos w=0.68u l=2u ng=1
XMB11 vrc vrc VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMPT tp vbp VDD VDD sg13_lv_pmos w=7.5u l=2u ng=2
XMPA_1 fa inp tp nw sg13_lv_pmos w=2.68u l=0.5u ng=1
XMPA_2 fa inp tp nw sg13_lv_pmos w=2.68u l=0.5u ng=1
XMPB_1 fb inn tp nw sg13_lv_pmos w=2.68u l=0.5u ng=1
XMPB_2 fb inn tp nw sg13_lv_pmos w=2.68u l=0.5u ng=1
XMW nw ibias VSS VSS sg13_lv_nmos w=0.57u l=8u ng=1
XMN3 fa ibias VSS VSS sg13_lv_nmos w=2.62u l=8u ng=1
XMN4 fb ibias VSS VSS sg13_lv_nmos w=2.62u l=8u ng=1
XMN5 oa vcn fa VSS sg13_lv_nmos w=0.75u l=1u ng=1
XMN6 a vcn fb VSS sg13_lv_nmos w=0.75u l=1u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=1.77u l=1u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=1.77u l=1u ng=1
XMP5 oa vcp pa VDD sg13_lv_pmos w=1.37u l=0.5u ng=1
XMP6 a vcp pb VDD sg13_lv_pmos w=1.37u l=0.5u ng=1
XMRC_1 rc vrc VSS VSS sg13_lv_nmos w=1u l=2u ng=2
XMBN VDD a y y sg13_lv_nmos w=1.14u l=0.5u ng=1
XMBNS y ibias VSS VSS sg13_lv_nmos w=1.71u l=8u ng=1
XMBP VSS y g y sg13_lv_pmos w=12.68u l=0.5u ng=4
XMBPS g vbp VDD VDD sg13_lv_pmos w=8.22u l=2u ng=3
XMQP1 vn vp VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMQP2 vp vp VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMQN1 vn vn VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_1 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_2 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_3 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_4 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_5 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_6 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_7 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQN2_8 vp vn rs VSS sg13_lv_nmos w=2u l=8u ng=1
XMQS3 ns vbp VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1
XMQS2 ns vn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMQS1 vp ns VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMPTQ tp vp VDD VDD sg13_lv_pmos w=5u l=4u ng=5
XMQDP vsp vp VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMQD vsp vsp VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMQSA fa vsp VSS VSS sg13_lv_nmos w=1.25u l=8u ng=1
XMQSB fb vsp VSS VSS sg13_lv_nmos w=1.25u l=8u ng=1
XMQR vrc vn VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1
XRW tp nw VSS rppd w=0.5u l=38.665u b=54
XRQ rs VSS VSS rppd w=0.5u l=38.67u b=37
XCC a rc cap_cmim w=28.58u l=28.58u
.ends capmult_a1
