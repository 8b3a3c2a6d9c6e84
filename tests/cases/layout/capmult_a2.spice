* capmult_a2 with one input pair on a well of its own, three capacitors and the well's resistor
.subckt capmult_a2 inp inn out ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=8.8u l=8u ng=4
XMPT tp vbp VDD VDD sg13_lv_pmos w=44u l=8u ng=20
XMPA_1 fa inn tp nw sg13_lv_pmos w=5.22u l=2u ng=2
XMPA_2 fa inn tp nw sg13_lv_pmos w=5.22u l=2u ng=2
XMPB_1 fb inp tp nw sg13_lv_pmos w=5.22u l=2u ng=2
XMPB_2 fb inp tp nw sg13_lv_pmos w=5.22u l=2u ng=2
XMW nw ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XRW tp nw VSS rppd w=0.5u l=40u b=52
XMN3 fa ibias VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMN4 fb ibias VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMN5 oa gna fa VSS sg13_lv_nmos w=0.37u l=1u ng=1
XMN6 h gnb fb VSS sg13_lv_nmos w=0.37u l=1u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=0.71u l=4u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=0.71u l=4u ng=1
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
XCC h VSS cap_cmim w=4.08u l=4.08u
XCPA gpa VSS cap_cmim w=3.65u l=3.65u
XCPB gpb VSS cap_cmim w=3.65u l=3.65u
.ends capmult_a2
