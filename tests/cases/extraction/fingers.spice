* three fingers of one tail, alternating drain and source, a clock pair and a resistor
.subckt cell tail nb track hold ck_p ck_n vss
X0 tail nb vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 vss nb tail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 tail nb vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 track ck_p tail vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X4 hold ck_n tail vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X5 track hold vss rppd l=0.9u w=1u b=0
C0 track vss 1.5f
.ends cell
