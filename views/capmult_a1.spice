* capmult_a1: written by dowse.cells.a1 from designs/capmult_m9.toml, do not edit
.subckt capmult_a1 inp inn g ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=1.11u l=2u ng=1
XMB4 vcn vbp VDD VDD sg13_lv_pmos w=0.56u l=2u ng=1
XMB5 vcn vcn VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMB6 vcp ibias VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMB7 vcp vcp VDD VDD sg13_lv_pmos w=0.48u l=8u ng=1
XMB8 vsw vbp VDD VDD sg13_lv_pmos w=0.56u l=2u ng=1
XMB9 vsw vsw VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMB10 vrc vbp VDD VDD sg13_lv_pmos w=1.11u l=2u ng=1
XMB11 vrc vrc VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=5
XMPT tp vbp VDD VDD sg13_lv_pmos w=4.44u l=2u ng=2
XMPA_1 fa inp tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMPA_2 fa inp tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMPB_1 fb inn tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMPB_2 fb inn tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMSW nsw vsw tp tp sg13_lv_pmos w=11.94u l=0.5u ng=3
XMSD nsw nsw VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XMNT tn nsw VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XMNA_1 pa inp tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMNA_2 pa inp tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMNB_1 pb inn tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMNB_2 pb inn tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMN3 fa ibias VSS VSS sg13_lv_nmos w=0.9u l=2u ng=1
XMN4 fb ibias VSS VSS sg13_lv_nmos w=0.9u l=2u ng=1
XMN5 oa vcn fa VSS sg13_lv_nmos w=1.26u l=0.5u ng=1
XMN6 a vcn fb VSS sg13_lv_nmos w=1.26u l=0.5u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=1.7u l=1u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=1.7u l=1u ng=1
XMP5 oa vcp pa VDD sg13_lv_pmos w=4.12u l=0.5u ng=2
XMP6 a vcp pb VDD sg13_lv_pmos w=4.12u l=0.5u ng=2
XMRC_1 rc vrc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMBN VDD a y VSS sg13_lv_nmos w=2.38u l=0.5u ng=1
XMBNS y ibias VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMBP VSS y g g sg13_lv_pmos w=22.38u l=0.5u ng=6
XMBPS g vbp VDD VDD sg13_lv_pmos w=6.66u l=2u ng=2
XCC a rc cap_cmim w=40.825u l=40.825u
.ends capmult_a1
