v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vc_maj3_x1.sch    Majority cell, mirror carry stage and inverter
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Mirror carry stage: carry_n falls through A and B in series, or through C and either of A and B} 0 -200 0 0 0.3 0.3 {}
T {Output inverter} 1000 -160 0 0 0.3 0.3 {}
T {All devices sg13_lv at the base widths of spec/vela_carry.toml} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=C}
C {opin.sym} -100 -100 0 0 {name=p4 lab=X}
C {iopin.sym} -100 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -20 0 0 {name=p6 lab=VSS}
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
N 20 30 20 50 {lab=pmos_shared}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=pmos_shared}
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
N 220 30 220 50 {lab=pmos_shared}
C {lab_pin.sym} 220 50 0 0 {name=l7 sig_type=std_logic lab=pmos_shared}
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
N 420 -30 420 -50 {lab=pmos_shared}
C {lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=pmos_shared}
N 380 0 360 0 {lab=C}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=C}
N 420 30 420 50 {lab=carry_n}
C {lab_pin.sym} 420 50 0 0 {name=l11 sig_type=std_logic lab=carry_n}
N 420 0 440 0 {lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=VDD}
C {lab_pin.sym} 620 -50 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 580 0 560 0 {lab=A}
C {lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=A}
N 620 30 620 50 {lab=pmos_series}
C {lab_pin.sym} 620 50 0 0 {name=l15 sig_type=std_logic lab=pmos_series}
N 620 0 640 0 {lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP5
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 -30 820 -50 {lab=pmos_series}
C {lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=pmos_series}
N 780 0 760 0 {lab=B}
C {lab_pin.sym} 760 0 0 0 {name=l18 sig_type=std_logic lab=B}
N 820 30 820 50 {lab=carry_n}
C {lab_pin.sym} 820 50 0 0 {name=l19 sig_type=std_logic lab=carry_n}
N 820 0 840 0 {lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=nmos_shared}
C {lab_pin.sym} 20 150 0 0 {name=l21 sig_type=std_logic lab=nmos_shared}
N -20 200 -40 200 {lab=A}
C {lab_pin.sym} -40 200 0 0 {name=l22 sig_type=std_logic lab=A}
N 20 230 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 170 220 150 {lab=nmos_shared}
C {lab_pin.sym} 220 150 0 0 {name=l25 sig_type=std_logic lab=nmos_shared}
N 180 200 160 200 {lab=B}
C {lab_pin.sym} 160 200 0 0 {name=l26 sig_type=std_logic lab=B}
N 220 230 220 250 {lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 220 200 240 200 {lab=VSS}
C {lab_pin.sym} 240 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 170 420 150 {lab=carry_n}
C {lab_pin.sym} 420 150 0 0 {name=l29 sig_type=std_logic lab=carry_n}
N 380 200 360 200 {lab=C}
C {lab_pin.sym} 360 200 0 0 {name=l30 sig_type=std_logic lab=C}
N 420 230 420 250 {lab=nmos_shared}
C {lab_pin.sym} 420 250 0 0 {name=l31 sig_type=std_logic lab=nmos_shared}
N 420 200 440 200 {lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN4
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 170 620 150 {lab=carry_n}
C {lab_pin.sym} 620 150 0 0 {name=l33 sig_type=std_logic lab=carry_n}
N 580 200 560 200 {lab=B}
C {lab_pin.sym} 560 200 0 0 {name=l34 sig_type=std_logic lab=B}
N 620 230 620 250 {lab=nmos_series}
C {lab_pin.sym} 620 250 0 0 {name=l35 sig_type=std_logic lab=nmos_series}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN5
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 170 820 150 {lab=nmos_series}
C {lab_pin.sym} 820 150 0 0 {name=l37 sig_type=std_logic lab=nmos_series}
N 780 200 760 200 {lab=A}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=A}
N 820 230 820 250 {lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 820 200 840 200 {lab=VSS}
C {lab_pin.sym} 840 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP6
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -30 1120 -50 {lab=VDD}
C {lab_pin.sym} 1120 -50 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 1080 0 1060 0 {lab=carry_n}
C {lab_pin.sym} 1060 0 0 0 {name=l42 sig_type=std_logic lab=carry_n}
N 1120 30 1120 50 {lab=X}
C {lab_pin.sym} 1120 50 0 0 {name=l43 sig_type=std_logic lab=X}
N 1120 0 1140 0 {lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MN6
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 170 1120 150 {lab=X}
C {lab_pin.sym} 1120 150 0 0 {name=l45 sig_type=std_logic lab=X}
N 1080 200 1060 200 {lab=carry_n}
C {lab_pin.sym} 1060 200 0 0 {name=l46 sig_type=std_logic lab=carry_n}
N 1120 230 1120 250 {lab=VSS}
C {lab_pin.sym} 1120 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1120 200 1140 200 {lab=VSS}
C {lab_pin.sym} 1140 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
