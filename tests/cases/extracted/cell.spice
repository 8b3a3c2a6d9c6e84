* cell, a small extracted netlist written for the reader's tests
.subckt cell a b c VDD VSS
X0 a b VSS VSS sg13_lv_nmos w=1u l=1u
X1 a rc cap_cmim l=10u w=10u
Cw0 VSS a 10f
Cw1 VDD a 2e-15
Cw2 a rc 4f
Cw3 VSS rc 20.5f
Cw4 VSS b__n1 1f
Cw5 VSS b__t2 1.5f
Cw6 VSS c 3f
+
.ends cell
