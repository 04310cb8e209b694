v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vc_fa_mirror_ts.sch    Mirror full adder, every device three times as wide
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Transistor-sizing variant of vc_fa_mirror_x1: every device at three times its width, in three fingers} 0 -320 0 0 0.3 0.3 {}
T {Mirror carry stage of vc_maj3_x1 and the sum stage on carry_n, as in vc_fa_mirror_x1} 0 -280 0 0 0.3 0.3 {}
T {The carry_n device sits next to sum_n, as in vc_fa_mirror_x1} 0 -240 0 0 0.3 0.3 {}
T {Output inverters drive S from sum_n and CO from carry_n} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=CI}
C {opin.sym} -100 -100 0 0 {name=p4 lab=S}
C {opin.sym} -100 -60 0 0 {name=p5 lab=CO}
C {iopin.sym} -100 -20 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=2.82u
ng=3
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
w=2.82u
ng=3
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
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=pmos_shared}
C {lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=pmos_shared}
N 380 0 360 0 {lab=CI}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=CI}
N 420 30 420 50 {lab=carry_n}
C {lab_pin.sym} 420 50 0 0 {name=l11 sig_type=std_logic lab=carry_n}
N 420 0 440 0 {lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4
l=0.13u
w=2.82u
ng=3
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
w=2.82u
ng=3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 170 1020 150 {lab=nmos_shared}
C {lab_pin.sym} 1020 150 0 0 {name=l21 sig_type=std_logic lab=nmos_shared}
N 980 200 960 200 {lab=A}
C {lab_pin.sym} 960 200 0 0 {name=l22 sig_type=std_logic lab=A}
N 1020 230 1020 250 {lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1020 200 1040 200 {lab=VSS}
C {lab_pin.sym} 1040 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 170 1220 150 {lab=nmos_shared}
C {lab_pin.sym} 1220 150 0 0 {name=l25 sig_type=std_logic lab=nmos_shared}
N 1180 200 1160 200 {lab=B}
C {lab_pin.sym} 1160 200 0 0 {name=l26 sig_type=std_logic lab=B}
N 1220 230 1220 250 {lab=VSS}
C {lab_pin.sym} 1220 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1220 200 1240 200 {lab=VSS}
C {lab_pin.sym} 1240 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN3
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 170 1420 150 {lab=carry_n}
C {lab_pin.sym} 1420 150 0 0 {name=l29 sig_type=std_logic lab=carry_n}
N 1380 200 1360 200 {lab=CI}
C {lab_pin.sym} 1360 200 0 0 {name=l30 sig_type=std_logic lab=CI}
N 1420 230 1420 250 {lab=nmos_shared}
C {lab_pin.sym} 1420 250 0 0 {name=l31 sig_type=std_logic lab=nmos_shared}
N 1420 200 1440 200 {lab=VSS}
C {lab_pin.sym} 1440 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN4
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 20 550 {lab=carry_n}
C {lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=carry_n}
N -20 600 -40 600 {lab=B}
C {lab_pin.sym} -40 600 0 0 {name=l34 sig_type=std_logic lab=B}
N 20 630 20 650 {lab=nmos_series}
C {lab_pin.sym} 20 650 0 0 {name=l35 sig_type=std_logic lab=nmos_series}
N 20 600 40 600 {lab=VSS}
C {lab_pin.sym} 40 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN5
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 570 220 550 {lab=nmos_series}
C {lab_pin.sym} 220 550 0 0 {name=l37 sig_type=std_logic lab=nmos_series}
N 180 600 160 600 {lab=A}
C {lab_pin.sym} 160 600 0 0 {name=l38 sig_type=std_logic lab=A}
N 220 630 220 650 {lab=VSS}
C {lab_pin.sym} 220 650 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 220 600 240 600 {lab=VSS}
C {lab_pin.sym} 240 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP6
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 370 420 350 {lab=pmos_sum_shared}
C {lab_pin.sym} 420 350 0 0 {name=l41 sig_type=std_logic lab=pmos_sum_shared}
N 380 400 360 400 {lab=carry_n}
C {lab_pin.sym} 360 400 0 0 {name=l42 sig_type=std_logic lab=carry_n}
N 420 430 420 450 {lab=sum_n}
C {lab_pin.sym} 420 450 0 0 {name=l43 sig_type=std_logic lab=sum_n}
N 420 400 440 400 {lab=VDD}
C {lab_pin.sym} 440 400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP7
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 370 620 350 {lab=VDD}
C {lab_pin.sym} 620 350 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 580 400 560 400 {lab=A}
C {lab_pin.sym} 560 400 0 0 {name=l46 sig_type=std_logic lab=A}
N 620 430 620 450 {lab=pmos_sum_shared}
C {lab_pin.sym} 620 450 0 0 {name=l47 sig_type=std_logic lab=pmos_sum_shared}
N 620 400 640 400 {lab=VDD}
C {lab_pin.sym} 640 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP8
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 370 820 350 {lab=VDD}
C {lab_pin.sym} 820 350 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 780 400 760 400 {lab=B}
C {lab_pin.sym} 760 400 0 0 {name=l50 sig_type=std_logic lab=B}
N 820 430 820 450 {lab=pmos_sum_shared}
C {lab_pin.sym} 820 450 0 0 {name=l51 sig_type=std_logic lab=pmos_sum_shared}
N 820 400 840 400 {lab=VDD}
C {lab_pin.sym} 840 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP9
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 370 1020 350 {lab=VDD}
C {lab_pin.sym} 1020 350 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 980 400 960 400 {lab=CI}
C {lab_pin.sym} 960 400 0 0 {name=l54 sig_type=std_logic lab=CI}
N 1020 430 1020 450 {lab=pmos_sum_shared}
C {lab_pin.sym} 1020 450 0 0 {name=l55 sig_type=std_logic lab=pmos_sum_shared}
N 1020 400 1040 400 {lab=VDD}
C {lab_pin.sym} 1040 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP10
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 370 1220 350 {lab=pmos_sum_upper}
C {lab_pin.sym} 1220 350 0 0 {name=l57 sig_type=std_logic lab=pmos_sum_upper}
N 1180 400 1160 400 {lab=CI}
C {lab_pin.sym} 1160 400 0 0 {name=l58 sig_type=std_logic lab=CI}
N 1220 430 1220 450 {lab=sum_n}
C {lab_pin.sym} 1220 450 0 0 {name=l59 sig_type=std_logic lab=sum_n}
N 1220 400 1240 400 {lab=VDD}
C {lab_pin.sym} 1240 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP11
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 370 1420 350 {lab=pmos_sum_lower}
C {lab_pin.sym} 1420 350 0 0 {name=l61 sig_type=std_logic lab=pmos_sum_lower}
N 1380 400 1360 400 {lab=B}
C {lab_pin.sym} 1360 400 0 0 {name=l62 sig_type=std_logic lab=B}
N 1420 430 1420 450 {lab=pmos_sum_upper}
C {lab_pin.sym} 1420 450 0 0 {name=l63 sig_type=std_logic lab=pmos_sum_upper}
N 1420 400 1440 400 {lab=VDD}
C {lab_pin.sym} 1440 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP12
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 770 20 750 {lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l65 sig_type=std_logic lab=VDD}
N -20 800 -40 800 {lab=A}
C {lab_pin.sym} -40 800 0 0 {name=l66 sig_type=std_logic lab=A}
N 20 830 20 850 {lab=pmos_sum_lower}
C {lab_pin.sym} 20 850 0 0 {name=l67 sig_type=std_logic lab=pmos_sum_lower}
N 20 800 40 800 {lab=VDD}
C {lab_pin.sym} 40 800 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MN6
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 970 220 950 {lab=sum_n}
C {lab_pin.sym} 220 950 0 0 {name=l69 sig_type=std_logic lab=sum_n}
N 180 1000 160 1000 {lab=carry_n}
C {lab_pin.sym} 160 1000 0 0 {name=l70 sig_type=std_logic lab=carry_n}
N 220 1030 220 1050 {lab=nmos_sum_shared}
C {lab_pin.sym} 220 1050 0 0 {name=l71 sig_type=std_logic lab=nmos_sum_shared}
N 220 1000 240 1000 {lab=VSS}
C {lab_pin.sym} 240 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN7
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 970 420 950 {lab=nmos_sum_shared}
C {lab_pin.sym} 420 950 0 0 {name=l73 sig_type=std_logic lab=nmos_sum_shared}
N 380 1000 360 1000 {lab=A}
C {lab_pin.sym} 360 1000 0 0 {name=l74 sig_type=std_logic lab=A}
N 420 1030 420 1050 {lab=VSS}
C {lab_pin.sym} 420 1050 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 420 1000 440 1000 {lab=VSS}
C {lab_pin.sym} 440 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN8
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 970 620 950 {lab=nmos_sum_shared}
C {lab_pin.sym} 620 950 0 0 {name=l77 sig_type=std_logic lab=nmos_sum_shared}
N 580 1000 560 1000 {lab=B}
C {lab_pin.sym} 560 1000 0 0 {name=l78 sig_type=std_logic lab=B}
N 620 1030 620 1050 {lab=VSS}
C {lab_pin.sym} 620 1050 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 620 1000 640 1000 {lab=VSS}
C {lab_pin.sym} 640 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN9
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 970 820 950 {lab=nmos_sum_shared}
C {lab_pin.sym} 820 950 0 0 {name=l81 sig_type=std_logic lab=nmos_sum_shared}
N 780 1000 760 1000 {lab=CI}
C {lab_pin.sym} 760 1000 0 0 {name=l82 sig_type=std_logic lab=CI}
N 820 1030 820 1050 {lab=VSS}
C {lab_pin.sym} 820 1050 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 820 1000 840 1000 {lab=VSS}
C {lab_pin.sym} 840 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN10
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 970 1020 950 {lab=sum_n}
C {lab_pin.sym} 1020 950 0 0 {name=l85 sig_type=std_logic lab=sum_n}
N 980 1000 960 1000 {lab=CI}
C {lab_pin.sym} 960 1000 0 0 {name=l86 sig_type=std_logic lab=CI}
N 1020 1030 1020 1050 {lab=nmos_sum_upper}
C {lab_pin.sym} 1020 1050 0 0 {name=l87 sig_type=std_logic lab=nmos_sum_upper}
N 1020 1000 1040 1000 {lab=VSS}
C {lab_pin.sym} 1040 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN11
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 970 1220 950 {lab=nmos_sum_upper}
C {lab_pin.sym} 1220 950 0 0 {name=l89 sig_type=std_logic lab=nmos_sum_upper}
N 1180 1000 1160 1000 {lab=B}
C {lab_pin.sym} 1160 1000 0 0 {name=l90 sig_type=std_logic lab=B}
N 1220 1030 1220 1050 {lab=nmos_sum_lower}
C {lab_pin.sym} 1220 1050 0 0 {name=l91 sig_type=std_logic lab=nmos_sum_lower}
N 1220 1000 1240 1000 {lab=VSS}
C {lab_pin.sym} 1240 1000 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MN12
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 970 1420 950 {lab=nmos_sum_lower}
C {lab_pin.sym} 1420 950 0 0 {name=l93 sig_type=std_logic lab=nmos_sum_lower}
N 1380 1000 1360 1000 {lab=A}
C {lab_pin.sym} 1360 1000 0 0 {name=l94 sig_type=std_logic lab=A}
N 1420 1030 1420 1050 {lab=VSS}
C {lab_pin.sym} 1420 1050 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1420 1000 1440 1000 {lab=VSS}
C {lab_pin.sym} 1440 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP13
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1170 20 1150 {lab=VDD}
C {lab_pin.sym} 20 1150 0 0 {name=l97 sig_type=std_logic lab=VDD}
N -20 1200 -40 1200 {lab=sum_n}
C {lab_pin.sym} -40 1200 0 0 {name=l98 sig_type=std_logic lab=sum_n}
N 20 1230 20 1250 {lab=S}
C {lab_pin.sym} 20 1250 0 0 {name=l99 sig_type=std_logic lab=S}
N 20 1200 40 1200 {lab=VDD}
C {lab_pin.sym} 40 1200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MN13
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 1370 220 1350 {lab=S}
C {lab_pin.sym} 220 1350 0 0 {name=l101 sig_type=std_logic lab=S}
N 180 1400 160 1400 {lab=sum_n}
C {lab_pin.sym} 160 1400 0 0 {name=l102 sig_type=std_logic lab=sum_n}
N 220 1430 220 1450 {lab=VSS}
C {lab_pin.sym} 220 1450 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 220 1400 240 1400 {lab=VSS}
C {lab_pin.sym} 240 1400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP14
l=0.13u
w=2.82u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1170 420 1150 {lab=VDD}
C {lab_pin.sym} 420 1150 0 0 {name=l105 sig_type=std_logic lab=VDD}
N 380 1200 360 1200 {lab=carry_n}
C {lab_pin.sym} 360 1200 0 0 {name=l106 sig_type=std_logic lab=carry_n}
N 420 1230 420 1250 {lab=CO}
C {lab_pin.sym} 420 1250 0 0 {name=l107 sig_type=std_logic lab=CO}
N 420 1200 440 1200 {lab=VDD}
C {lab_pin.sym} 440 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MN14
l=0.13u
w=2.10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 1370 620 1350 {lab=CO}
C {lab_pin.sym} 620 1350 0 0 {name=l109 sig_type=std_logic lab=CO}
N 580 1400 560 1400 {lab=carry_n}
C {lab_pin.sym} 560 1400 0 0 {name=l110 sig_type=std_logic lab=carry_n}
N 620 1430 620 1450 {lab=VSS}
C {lab_pin.sym} 620 1450 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 620 1400 640 1400 {lab=VSS}
C {lab_pin.sym} 640 1400 0 1 {name=l112 sig_type=std_logic lab=VSS}
