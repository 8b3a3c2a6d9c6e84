* capmult_a2: written by dowse.cells.a2 from designs/capmult_m9.toml, do not edit
.subckt capmult_a2 inp inn out ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=0.71u l=16u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=0.71u l=16u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=8.76u l=8u ng=3
XMPT tp vbp VDD VDD sg13_lv_pmos w=21.06u l=8u ng=6
XMPA_1 fa inn tp nw sg13_lv_pmos w=3.85u l=2u ng=1
XMPA_2 fa inn tp nw sg13_lv_pmos w=3.85u l=2u ng=1
XMPB_1 fb inp tp nw sg13_lv_pmos w=3.85u l=2u ng=1
XMPB_2 fb inp tp nw sg13_lv_pmos w=3.85u l=2u ng=1
XMPRT tr vbp VDD VDD sg13_lv_pmos w=10.53u l=8u ng=3
XMPR VSS inn tr nw sg13_lv_pmos w=1.28u l=2u ng=1
XMW nw ibias VSS VSS sg13_lv_nmos w=0.71u l=16u ng=1
XMN3 fa ibias VSS VSS sg13_lv_nmos w=1.56u l=16u ng=1
XMN4 fb ibias VSS VSS sg13_lv_nmos w=1.56u l=16u ng=1
XMN5 oa gna fa VSS sg13_lv_nmos w=0.21u l=0.5u ng=1
XMN6 h gnb fb VSS sg13_lv_nmos w=0.21u l=0.5u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=0.51u l=1.5u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=0.51u l=1.5u ng=1
XMP5 oa gpa pa VDD sg13_lv_pmos w=2.74u l=0.5u ng=1
XMP6 h gpb pb VDD sg13_lv_pmos w=2.74u l=0.5u ng=1
XMGNA gna fa VSS VSS sg13_lv_nmos w=0.28u l=8u ng=1
XMGNB gnb fb VSS VSS sg13_lv_nmos w=0.28u l=8u ng=1
XMGNA_L gna vbp VDD VDD sg13_lv_pmos w=3.51u l=8u ng=1
XMGNB_L gnb vbp VDD VDD sg13_lv_pmos w=3.51u l=8u ng=1
XMGPA gpa pa VDD VDD sg13_lv_pmos w=3.63u l=2u ng=1
XMGPB gpb pb VDD VDD sg13_lv_pmos w=3.63u l=2u ng=1
XMGPA_L gpa ibias VSS VSS sg13_lv_nmos w=0.28u l=16u ng=1
XMGPB_L gpb ibias VSS VSS sg13_lv_nmos w=0.28u l=16u ng=1
XMO out h VSS VSS sg13_lv_nmos w=0.7u l=2u ng=1
XRW tr nw VSS rppd w=0.5u l=38.665u b=54
XCC h VSS cap_cmim w=4.08u l=4.08u
XCPA gpa VSS cap_cmim w=3.65u l=3.65u
XCPB gpb VSS cap_cmim w=3.65u l=3.65u
XCNA gna VSS cap_cmim w=2.58u l=2.58u
XCNB gnb VSS cap_cmim w=2.58u l=2.58u
.ends capmult_a2
