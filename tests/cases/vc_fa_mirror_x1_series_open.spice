* vc_fa_mirror_x1 with a deliberate fault, for the yield bench's own test
* Written by `python tests/cases/wrong_circuits.py build/extracted/vc_fa_mirror_x1.spice` from the
* netlist that `signoff extract signoff/vela_carry.toml vc_fa_mirror_x1` wrote.
* Device X3, the A transistor of the series A-B pull-down of carry_n,
* has both terminals on VSS, so carry_n floats at vector 110.
* vc_fa_mirror_x1, extracted by Magic
.subckt vc_fa_mirror_x1 A B CI S CO VDD VSS
X0 VSS A nmos_sum_shared VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X1 VDD A pmos_sum_shared VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.3196p ps=2.56u w=0.94u l=0.13u pre_layout=0
X2 VSS A nmos_shared VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X3 VSS A VSS VSS sg13_lv_nmos ad=0.133p pd=1.08u as=92.74999f ps=0.965u w=0.7u l=0.13u pre_layout=0
X4 nmos_sum_lower A VSS VSS sg13_lv_nmos ad=92.74999f pd=0.965u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X5 pmos_sum_shared B VDD VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X6 VDD CI pmos_sum_shared VDD sg13_lv_pmos ad=0.3196p pd=2.56u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X7 VDD sum_n S VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.3196p ps=2.56u w=0.94u l=0.13u pre_layout=0
X8 VDD A pmos_shared VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.3196p ps=2.56u w=0.94u l=0.13u pre_layout=0
X9 pmos_shared B VDD VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X10 carry_n CI pmos_shared VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X11 carry_n CI nmos_shared VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X12 pmos_series B carry_n VDD sg13_lv_pmos ad=0.12455p pd=1.205u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X13 VDD A pmos_series VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.12455p ps=1.205u w=0.94u l=0.13u pre_layout=0
X14 nmos_sum_upper B nmos_sum_lower VSS sg13_lv_nmos ad=0.119p pd=1.04u as=92.74999f ps=0.965u w=0.7u l=0.13u pre_layout=0
X15 CO carry_n VDD VDD sg13_lv_pmos ad=0.3196p pd=2.56u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X16 sum_n CI pmos_sum_upper VDD sg13_lv_pmos ad=0.1786p pd=1.32u as=0.1598p ps=1.28u w=0.94u l=0.13u pre_layout=0
X17 nmos_sum_shared carry_n sum_n VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X18 nmos_sum_shared B VSS VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X19 nmos_series B carry_n VSS sg13_lv_nmos ad=92.74999f pd=0.965u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X20 pmos_sum_shared carry_n sum_n VDD sg13_lv_pmos ad=0.3196p pd=2.56u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X21 VSS sum_n S VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X22 CO carry_n VSS VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X23 nmos_shared B VSS VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X24 VSS CI nmos_sum_shared VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X25 pmos_sum_lower A VDD VDD sg13_lv_pmos ad=0.12455p pd=1.205u as=0.1786p ps=1.32u w=0.94u l=0.13u pre_layout=0
X26 pmos_sum_upper B pmos_sum_lower VDD sg13_lv_pmos ad=0.1598p pd=1.28u as=0.12455p ps=1.205u w=0.94u l=0.13u pre_layout=0
X27 sum_n CI nmos_sum_upper VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.119p ps=1.04u w=0.7u l=0.13u pre_layout=0
Cw0 A B 4.4417e-16
Cw1 A CI 1.2069e-15
Cw2 A CO 2.07e-18
Cw3 A S 2.07e-18
Cw4 A VDD 2.6666e-16
Cw5 A VSS 4.0272e-16
Cw6 A carry_n 3.8007e-16
Cw7 A nmos_shared 2.4001e-16
Cw8 A nmos_sum_shared 3.742e-16
Cw9 A pmos_shared 7.02e-18
Cw10 A pmos_sum_shared 7.02e-18
Cw11 A sum_n 4.8167e-16
Cw12 B CI 1.44019e-15
Cw13 B CO 1.35e-18
Cw14 B S 1.2e-18
Cw15 B VDD 3.6869e-16
Cw16 B VSS 2.4737e-16
Cw17 B carry_n 1.7742e-16
Cw18 B nmos_shared 6.39e-18
Cw19 B nmos_sum_shared 6.39e-18
Cw20 B pmos_shared 2.4092e-16
Cw21 B pmos_sum_shared 3.7533e-16
Cw22 B sum_n 2.0549e-16
Cw23 CI VDD 2.2695e-16
Cw24 CI VSS 2.3105e-16
Cw25 CI carry_n 9.944e-17
Cw26 CI nmos_shared 1.55e-18
Cw27 CI nmos_sum_shared 1.04e-18
Cw28 CI pmos_shared 1.55e-18
Cw29 CI pmos_sum_shared 1.04e-18
Cw30 CI sum_n 1.479e-17
Cw31 CO S 1.6e-18
Cw32 CO VDD 7.942e-17
Cw33 CO VSS 1.6376e-16
Cw34 CO carry_n 3.8877e-16
Cw35 CO pmos_series 1.85e-18
Cw36 CO pmos_shared 1.38e-18
Cw37 S VDD 7.923e-17
Cw38 S VSS 1.643e-16
Cw39 S carry_n 1.71e-18
Cw40 S pmos_sum_lower 1.85e-18
Cw41 S pmos_sum_shared 1.18e-18
Cw42 S pmos_sum_upper 1.46e-18
Cw43 S sum_n 3.8293e-16
Cw44 VDD VSS 2.3614e-16
Cw45 VDD carry_n 2.9057e-16
Cw46 VDD pmos_series 6.91e-18
Cw47 VDD pmos_shared 9.004e-17
Cw48 VDD pmos_sum_lower 6.47e-18
Cw49 VDD pmos_sum_shared 1.3439e-16
Cw50 VDD pmos_sum_upper 7.47e-18
Cw51 VDD sum_n 1.8257e-16
Cw52 VSS carry_n 8.6434e-16
Cw53 VSS nmos_series 5.27e-18
Cw54 VSS nmos_shared 1.1346e-16
Cw55 VSS nmos_sum_lower 5.22e-18
Cw56 VSS nmos_sum_shared 1.2523e-16
Cw57 VSS nmos_sum_upper 5.77e-18
Cw58 VSS sum_n 2.3586e-16
Cw59 carry_n nmos_series 1.109e-17
Cw60 carry_n nmos_shared 4.738e-17
Cw61 carry_n nmos_sum_lower 1.04e-18
Cw62 carry_n nmos_sum_shared 1.4607e-16
Cw63 carry_n nmos_sum_upper 1.9e-18
Cw64 carry_n pmos_series 8.75e-18
Cw65 carry_n pmos_shared 2.834e-17
Cw66 carry_n pmos_sum_shared 8.77e-18
Cw67 carry_n sum_n 7.57e-18
Cw68 nmos_shared nmos_sum_shared 6.72e-18
Cw69 nmos_sum_lower sum_n 7.31e-18
Cw70 nmos_sum_shared sum_n 2.383e-17
Cw71 nmos_sum_upper sum_n 9.15e-18
Cw72 pmos_shared pmos_sum_shared 6.72e-18
Cw73 pmos_sum_lower sum_n 8.74e-18
Cw74 pmos_sum_shared sum_n 2.383e-17
Cw75 pmos_sum_upper sum_n 1.099e-17
.ends vc_fa_mirror_x1
