v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -740 0 0 0.3 0.3 {}
T {azsw.sch : auto-zero NMOS T-switch, vx to i1o} -400 -710 0 0 0.3 0.3 {}
T {============================================================} -400 -680 0 0 0.3 0.3 {}
C {iopin.sym} -380 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -380 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -520 0 0 {name=p3 lab=az}
C {iopin.sym} -380 -480 0 0 {name=p4 lab=vx}
C {iopin.sym} -380 -440 0 0 {name=p5 lab=i1o}
T {az buffered again on vdda} -400 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -260 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 2 0 {name=l6 sig_type=std_logic lab=azb}
C {lab_pin.sym} -320 -260 0 0 {name=l7 sig_type=std_logic lab=az}
C {lab_pin.sym} -280 -290 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -260 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -170 2 0 {name=l10 sig_type=std_logic lab=azb}
C {lab_pin.sym} -320 -140 0 0 {name=l11 sig_type=std_logic lab=az}
C {lab_pin.sym} -280 -110 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -140 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -260 0 0 {name=MIP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 2 0 {name=l50 sig_type=std_logic lab=azd}
C {lab_pin.sym} -120 -260 0 0 {name=l51 sig_type=std_logic lab=azb}
C {lab_pin.sym} -80 -290 2 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -260 2 0 {name=l53 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -140 0 0 {name=MIN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -170 2 0 {name=l54 sig_type=std_logic lab=azd}
C {lab_pin.sym} -120 -140 0 0 {name=l55 sig_type=std_logic lab=azb}
C {lab_pin.sym} -80 -110 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -140 2 0 {name=l57 sig_type=std_logic lab=vss}
T {az arrives on vddd: azd swings the full vdda} -400 -60 0 0 0.2 0.2 {}
T {MIP2 / MIN2 twice MIP / MIN: they drive both 2 um switch gates and MRH} -400 -20 0 0 0.2 0.2 {}
T {onto both switch gates and the replica header} -400 -40 0 0 0.2 0.2 {}
T {T-switch} 200 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -560 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -590 2 0 {name=l14 sig_type=std_logic lab=vx}
C {lab_pin.sym} 200 -560 0 0 {name=l15 sig_type=std_logic lab=azd}
C {lab_pin.sym} 240 -530 2 0 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 -560 2 0 {name=l17 sig_type=std_logic lab=vss}
T {vx side: only NMOS touches vx} 310 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -420 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -450 2 0 {name=l18 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 200 -420 0 0 {name=l19 sig_type=std_logic lab=azd}
C {lab_pin.sym} 240 -390 2 0 {name=l20 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 -420 2 0 {name=l21 sig_type=std_logic lab=vss}
T {i1o side, same size} 310 -430 0 0 0.2 0.2 {}
T {Ron at slow (Vgs = vdda - V_M) sets the size} 310 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -280 0 0 {name=MD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -310 2 0 {name=l22 sig_type=std_logic lab=vx}
C {lab_pin.sym} 200 -280 0 0 {name=l23 sig_type=std_logic lab=azb}
C {lab_pin.sym} 240 -250 2 0 {name=l24 sig_type=std_logic lab=vx}
C {lab_pin.sym} 240 -280 2 0 {name=l25 sig_type=std_logic lab=vss}
T {dummy: cancels the M1 charge that reaches vx} 310 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -140 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -170 2 0 {name=l26 sig_type=std_logic lab=mid}
C {lab_pin.sym} 200 -140 0 0 {name=l27 sig_type=std_logic lab=azb}
C {lab_pin.sym} 240 -110 2 0 {name=l28 sig_type=std_logic lab=vmr}
C {lab_pin.sym} 240 -140 2 0 {name=l29 sig_type=std_logic lab=vss}
T {holds mid at the replica when open} 310 -150 0 0 0.2 0.2 {}
T {V_M replica} 800 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -560 0 0 {name=MRH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -530 2 0 {name=l30 sig_type=std_logic lab=vrh}
C {lab_pin.sym} 800 -560 0 0 {name=l31 sig_type=std_logic lab=azd}
C {lab_pin.sym} 840 -590 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 -560 2 0 {name=l33 sig_type=std_logic lab=vdda}
T {on only while the switch is open} 910 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -440 0 0 {name=MRP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -410 2 0 {name=l34 sig_type=std_logic lab=vmr}
C {lab_pin.sym} 800 -440 0 0 {name=l35 sig_type=std_logic lab=vmr}
C {lab_pin.sym} 840 -470 2 0 {name=l36 sig_type=std_logic lab=vrh}
C {lab_pin.sym} 840 -440 2 0 {name=l37 sig_type=std_logic lab=vrh}
T {weak PMOS pulls the trip point low} 910 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -320 0 0 {name=MRN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -350 2 0 {name=l38 sig_type=std_logic lab=vmr}
C {lab_pin.sym} 800 -320 0 0 {name=l39 sig_type=std_logic lab=vmr}
C {lab_pin.sym} 840 -290 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -320 2 0 {name=l41 sig_type=std_logic lab=vss}
T {diode-connected inverter} 910 -330 0 0 0.2 0.2 {}
T {The replica need not match I1: it only keeps mid off the rails,} 800 -220 0 0 0.2 0.2 {}
T {so M1 never sees i1o at vss or vdda across it.} 800 -200 0 0 0.2 0.2 {}
