v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vc_ha_x1.sch    Half adder, fourteen devices at the base widths
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Carry: nand_out = NAND(A,B), and CO = INV(nand_out)} 0 -360 0 0 0.3 0.3 {}
T {Sum: sum_n = OAI21(A,B,nand_out), low when nand_out and either input are high, and S = INV(sum_n)} 0 -320 0 0 0.3 0.3 {}
T {Both outputs come from inverters and no output drives a gate in the cell, so the delay to S does not depend on the load on CO} 0 -280 0 0 0.3 0.3 {}
T {The stacks follow the strips of the layout, with A at nand_out in the NAND, and nand_out at VSS and A at sum_n in the sum stage} 0 -240 0 0 0.3 0.3 {}
T {A and B drive only gates. All devices are sg13_lv at the base widths of spec/vela_carry.toml} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=B}
C {opin.sym} -100 -100 0 0 {name=p3 lab=S}
C {opin.sym} -100 -60 0 0 {name=p4 lab=CO}
C {iopin.sym} -100 -20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 20 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=A}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=A}
N 20 30 20 50 {lab=nand_out}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=nand_out}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=VDD}
C {lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 180 0 160 0 {lab=B}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=B}
N 220 30 220 50 {lab=nand_out}
C {lab_pin.sym} 220 50 0 0 {name=l7 sig_type=std_logic lab=nand_out}
N 220 0 240 0 {lab=VDD}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=VDD}
C {lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 380 0 360 0 {lab=nand_out}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=nand_out}
N 420 30 420 50 {lab=CO}
C {lab_pin.sym} 420 50 0 0 {name=l11 sig_type=std_logic lab=CO}
N 420 0 440 0 {lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP4
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -30 720 -50 {lab=VDD}
C {lab_pin.sym} 720 -50 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 680 0 660 0 {lab=nand_out}
C {lab_pin.sym} 660 0 0 0 {name=l14 sig_type=std_logic lab=nand_out}
N 720 30 720 50 {lab=sum_n}
C {lab_pin.sym} 720 50 0 0 {name=l15 sig_type=std_logic lab=sum_n}
N 720 0 740 0 {lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP5
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -30 920 -50 {lab=VDD}
C {lab_pin.sym} 920 -50 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 880 0 860 0 {lab=B}
C {lab_pin.sym} 860 0 0 0 {name=l18 sig_type=std_logic lab=B}
N 920 30 920 50 {lab=sum_stack}
C {lab_pin.sym} 920 50 0 0 {name=l19 sig_type=std_logic lab=sum_stack}
N 920 0 940 0 {lab=VDD}
C {lab_pin.sym} 940 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP6
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -30 1120 -50 {lab=sum_stack}
C {lab_pin.sym} 1120 -50 0 0 {name=l21 sig_type=std_logic lab=sum_stack}
N 1080 0 1060 0 {lab=A}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=A}
N 1120 30 1120 50 {lab=sum_n}
C {lab_pin.sym} 1120 50 0 0 {name=l23 sig_type=std_logic lab=sum_n}
N 1120 0 1140 0 {lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP7
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -30 1420 -50 {lab=VDD}
C {lab_pin.sym} 1420 -50 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1380 0 1360 0 {lab=sum_n}
C {lab_pin.sym} 1360 0 0 0 {name=l26 sig_type=std_logic lab=sum_n}
N 1420 30 1420 50 {lab=S}
C {lab_pin.sym} 1420 50 0 0 {name=l27 sig_type=std_logic lab=S}
N 1420 0 1440 0 {lab=VDD}
C {lab_pin.sym} 1440 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=nand_out}
C {lab_pin.sym} 20 150 0 0 {name=l29 sig_type=std_logic lab=nand_out}
N -20 200 -40 200 {lab=A}
C {lab_pin.sym} -40 200 0 0 {name=l30 sig_type=std_logic lab=A}
N 20 230 20 250 {lab=nand_stack}
C {lab_pin.sym} 20 250 0 0 {name=l31 sig_type=std_logic lab=nand_stack}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 170 220 150 {lab=nand_stack}
C {lab_pin.sym} 220 150 0 0 {name=l33 sig_type=std_logic lab=nand_stack}
N 180 200 160 200 {lab=B}
C {lab_pin.sym} 160 200 0 0 {name=l34 sig_type=std_logic lab=B}
N 220 230 220 250 {lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 220 200 240 200 {lab=VSS}
C {lab_pin.sym} 240 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 170 420 150 {lab=CO}
C {lab_pin.sym} 420 150 0 0 {name=l37 sig_type=std_logic lab=CO}
N 380 200 360 200 {lab=nand_out}
C {lab_pin.sym} 360 200 0 0 {name=l38 sig_type=std_logic lab=nand_out}
N 420 230 420 250 {lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 420 200 440 200 {lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MN4
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 170 720 150 {lab=sum_n}
C {lab_pin.sym} 720 150 0 0 {name=l41 sig_type=std_logic lab=sum_n}
N 680 200 660 200 {lab=A}
C {lab_pin.sym} 660 200 0 0 {name=l42 sig_type=std_logic lab=A}
N 720 230 720 250 {lab=sum_shared}
C {lab_pin.sym} 720 250 0 0 {name=l43 sig_type=std_logic lab=sum_shared}
N 720 200 740 200 {lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN5
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 170 920 150 {lab=sum_n}
C {lab_pin.sym} 920 150 0 0 {name=l45 sig_type=std_logic lab=sum_n}
N 880 200 860 200 {lab=B}
C {lab_pin.sym} 860 200 0 0 {name=l46 sig_type=std_logic lab=B}
N 920 230 920 250 {lab=sum_shared}
C {lab_pin.sym} 920 250 0 0 {name=l47 sig_type=std_logic lab=sum_shared}
N 920 200 940 200 {lab=VSS}
C {lab_pin.sym} 940 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MN6
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 170 1120 150 {lab=sum_shared}
C {lab_pin.sym} 1120 150 0 0 {name=l49 sig_type=std_logic lab=sum_shared}
N 1080 200 1060 200 {lab=nand_out}
C {lab_pin.sym} 1060 200 0 0 {name=l50 sig_type=std_logic lab=nand_out}
N 1120 230 1120 250 {lab=VSS}
C {lab_pin.sym} 1120 250 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1120 200 1140 200 {lab=VSS}
C {lab_pin.sym} 1140 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN7
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 170 1420 150 {lab=S}
C {lab_pin.sym} 1420 150 0 0 {name=l53 sig_type=std_logic lab=S}
N 1380 200 1360 200 {lab=sum_n}
C {lab_pin.sym} 1360 200 0 0 {name=l54 sig_type=std_logic lab=sum_n}
N 1420 230 1420 250 {lab=VSS}
C {lab_pin.sym} 1420 250 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 1420 200 1440 200 {lab=VSS}
C {lab_pin.sym} 1440 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
