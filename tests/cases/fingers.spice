.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.5p ps=2.6u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.0u w=1u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=1.6u w=1u l=1u pre_layout=0
X5 a vss cap_cmim l=8u w=8u
Cw0 a b 1e-16
.ends cell
.subckt varactor t g vss
X0 t g t vss sg13_lv_nmos ad=0.4p pd=2u as=3p ps=20u w=2u l=1u pre_layout=0 rfmode=1
X1 t g t vss sg13_lv_nmos ad=0.4p pd=2u as=0 ps=0 w=2u l=1u pre_layout=0 rfmode=1
.ends varactor
