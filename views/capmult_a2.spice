* capmult_a2: written by dowse.cells.a2 from designs/capmult_m9.toml, do not edit
.subckt capmult_a2 inp inn out ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=2.2u l=8u ng=1
XMPT tp vbp VDD VDD sg13_lv_pmos w=4.4u l=8u ng=2
XMPA_1 fa inn tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMPA_2 fa inn tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMPB_1 fb inp tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMPB_2 fb inp tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMNT tn ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2
XMNA_1 pa inn tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMNA_2 pa inn tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMNB_1 pb inp tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMNB_2 pb inp tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMN3 fa ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2
XMN4 fb ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2
XMN5 oa gna fa VSS sg13_lv_nmos w=0.37u l=1u ng=1
XMN6 h gnb fb VSS sg13_lv_nmos w=0.37u l=1u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=0.71u l=2u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=0.71u l=2u ng=1
XMP5 oa gpa pa VDD sg13_lv_pmos w=1.26u l=1u ng=1
XMP6 h gpb pb VDD sg13_lv_pmos w=1.26u l=1u ng=1
XMGNA gna fa VSS VSS sg13_lv_nmos w=0.28u l=2u ng=1
XMGNB gnb fb VSS VSS sg13_lv_nmos w=0.28u l=2u ng=1
XMGNA_L gna vbp VDD VDD sg13_lv_pmos w=0.88u l=8u ng=1
XMGNB_L gnb vbp VDD VDD sg13_lv_pmos w=0.88u l=8u ng=1
XMGPA gpa pa VDD VDD sg13_lv_pmos w=0.99u l=2u ng=1
XMGPB gpb pb VDD VDD sg13_lv_pmos w=0.99u l=2u ng=1
XMGPA_L gpa ibias VSS VSS sg13_lv_nmos w=1.58u l=8u ng=1
XMGPB_L gpb ibias VSS VSS sg13_lv_nmos w=1.58u l=8u ng=1
XMO out h VSS VSS sg13_lv_nmos w=0.7u l=1u ng=1
XCC h VSS cap_cmim w=8.165u l=8.165u
.ends capmult_a2
