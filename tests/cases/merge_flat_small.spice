* small cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X5 a b vss rppd l=10u w=1u b=0
Cw0 a b 1e-15
.ends cell
