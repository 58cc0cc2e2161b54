* three fingers of one device, one of them turned round, a shorted dummy and a capacitor
.subckt cell D G S VSS
X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=4u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.13u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X5 D S cap_cmim l=8.4u w=8.4u
Cw0 D VSS 1.5e-15
.ends cell
