* npf_toy, extracted by Magic
.subckt npf_toy VSS VDD IN OUT BIAS REP
X0 VSS VSS cap_cmim l=10u w=10u
X1 OUT IN xa_n VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=1.3u w=2u l=0.13u pre_layout=0
X2 xa_n IN OUT VSS sg13_lv_nmos ad=0.3p pd=1.3u as=0.5p ps=2.9u w=2u l=0.13u pre_layout=0
X3 xa_n BIAS VSS VSS sg13_lv_nmos ad=0.5p pd=2.9u as=0.3p ps=1.3u w=2u l=0.13u pre_layout=0
X4 VSS BIAS xa_n VSS sg13_lv_nmos ad=0.3p pd=1.3u as=0.3p ps=1.3u w=2u l=0.13u pre_layout=0
X5 xa_n BIAS VSS VSS sg13_lv_nmos ad=0.3p pd=1.3u as=0.5p ps=2.9u w=2u l=0.13u pre_layout=0
X6 mid OUT xb_n VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=1.3u w=2u l=0.13u pre_layout=0
X7 mid OUT xb_n VSS sg13_lv_nmos ad=0.5p pd=2.9u as=0 ps=0 w=2u l=0.13u pre_layout=0
X8 xb_n BIAS VSS VSS sg13_lv_nmos ad=0.5p pd=2.9u as=0.3p ps=1.3u w=2u l=0.13u pre_layout=0
X9 xb_n BIAS VSS VSS sg13_lv_nmos ad=0.3p pd=1.3u as=0.3p ps=1.3u w=2u l=0.13u pre_layout=0
X10 xb_n BIAS VSS VSS sg13_lv_nmos ad=0.3p pd=1.3u as=0.5p ps=2.9u w=2u l=0.13u pre_layout=0
X11 rep rep VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X12 VDD REP REP VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X13 REP rep VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X14 VDD rep REP VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X15 REP REP VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X16 REP REP VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X17 VDD REP REP VDD sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=4u l=0.13u pre_layout=0
X18 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=2.9u as=12.5p ps=80.2u w=2u l=0.13u pre_layout=0
X19 OUT VSS cap_cmim l=10u w=10u
X20 OUT IN VSS rppd l=5u w=1u b=0
X21 VSS VSS cap_cmim l=10u w=10u
Cw0 OUT VSS 1.5e-15
Cw1 IN OUT 2.2e-16
Cw2 net_3_1 VSS 4e-17
Rfloat0 net_3_1 0 1e15
.ends npf_toy
