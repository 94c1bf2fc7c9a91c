* pair, extracted by Magic
.subckt pair D G S VDD VSS P N
X0 D G S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 D G S VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.3u pre_layout=0
X4 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X5 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X6 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X7 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X8 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X9 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X10 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X11 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X12 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X13 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X14 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X15 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X16 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X17 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X18 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X19 N P N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0 rfmode=1
X20 D S VSS rppd l=1.6u w=1u
Cw0 D G 3.956e-17
Cw1 N VSS 2.1e-16
.ends pair
