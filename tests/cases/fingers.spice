* cell, extracted by Magic
.subckt cell D G S VSS
X0 D G S VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=1.9p pd=10.38u as=2p ps=10.38u w=10u l=8u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=3u pre_layout=0
X4 D D VSS VSS sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u ng=2 pre_layout=0
X5 D D VSS VSS sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u ng=2 pre_layout=0
X6 D S VSS rppd l=10u w=1u b=0
Cw0 D S 1.5e-15
.ends cell
