* capmult_sink: written by dowse.cells.sinks from designs/capmult_m9.toml, do not edit
.subckt capmult_sink d vb vref ibst VDD VSS
XMBOT a vb VSS VSS sg13_lv_nmos w=0.86u l=4u ng=1
XMCAS d g a VSS sg13_lv_nmos w=2.2u l=4u ng=1
XMPB1 pb1 pb1 VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XMPB2 ibst ibst pb1 VDD sg13_lv_pmos w=1u l=8u ng=1
XMPB3 nb pb1 VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XMNB2 nb nbc nby VSS sg13_lv_nmos w=2.5u l=8u ng=1
XMNB1 nby nb VSS VSS sg13_lv_nmos w=1u l=16u ng=1
XMPB4 nbc pb1 VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XMNBD VSS VSS nbc nbc sg13_lv_pmos w=0.3u l=8u ng=1
XMPT t pb1 VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XMP1 f1 a t VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMP2 f2 vref t VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMN1 f1 nb VSS VSS sg13_lv_nmos w=2u l=16u ng=1
XMN2 f2 nb VSS VSS sg13_lv_nmos w=2u l=16u ng=1
XMN3 m1 nbc f1 VSS sg13_lv_nmos w=8u l=8u ng=4
XMN4 n1 nbc f2 VSS sg13_lv_nmos w=8u l=8u ng=4
XMP5 s5 m1 VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1
XMP7 m1 ibst s5 VDD sg13_lv_pmos w=4u l=8u ng=2
XMP6 s6 m1 VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1
XMP8 n1 ibst s6 VDD sg13_lv_pmos w=4u l=8u ng=2
XMP9 g n1 VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1
XMN10 g nb VSS VSS sg13_lv_nmos w=2u l=16u ng=1
XCC g f2 cap_cmim w=12u l=12u
.ends capmult_sink
