v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -1240 0 0 0.3 0.3 {}
T {chain.sch : five cascode inverter stages with their bias} -400 -1210 0 0 0.3 0.3 {}
T {============================================================} -400 -1180 0 0 0.3 0.3 {}
C {iopin.sym} -380 -1100 0 0 {name=p1 lab=vdda}
C {iopin.sym} -380 -1060 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -1020 0 0 {name=p3 lab=en}
C {ipin.sym} -380 -980 0 0 {name=p4 lab=vx}
C {opin.sym} -380 -940 0 0 {name=p5 lab=i1o}
C {opin.sym} -380 -900 0 0 {name=p6 lab=out4}
C {opin.sym} -380 -860 0 0 {name=p7 lab=out5}
T {Bias} -400 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -680 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -650 2 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -320 -680 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -710 2 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -680 2 0 {name=l11 sig_type=std_logic lab=vdda}
T {unit header, 1.2 uA at typ} -210 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -560 0 0 {name=RREF w=0.5u l=80u model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} -280 -590 2 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -530 2 0 {name=l13 sig_type=std_logic lab=nr}
T {rppd 12 x 80 um: Iref = (vdda - Vsg)/R} -190 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -440 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -470 2 0 {name=l14 sig_type=std_logic lab=nr}
C {lab_pin.sym} -320 -440 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -410 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -440 2 0 {name=l17 sig_type=std_logic lab=vss}
T {enable} -210 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -320 0 0 {name=MOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -290 2 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -320 -320 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -350 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -320 2 0 {name=l21 sig_type=std_logic lab=vdda}
T {en low: headers off} -210 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 160 0 0 {name=MPR1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 190 2 0 {name=l22 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} -320 160 0 0 {name=l23 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} -280 130 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 160 2 0 {name=l25 sig_type=std_logic lab=vdda}
T {copy of MPR: I1 density = I2 density} -210 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 280 0 0 {name=RREF1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} -280 250 2 0 {name=l26 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} -280 310 2 0 {name=l27 sig_type=std_logic lab=nr1}
T {copy of RREF} -190 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 2 0 {name=l28 sig_type=std_logic lab=nr1}
C {lab_pin.sym} -320 400 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 430 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 400 2 0 {name=l31 sig_type=std_logic lab=vss}
T {enable} -210 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 520 0 0 {name=MOF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 550 2 0 {name=l32 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} -320 520 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 490 2 0 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 520 2 0 {name=l35 sig_type=std_logic lab=vdda}
T {en low: I1 header off} -210 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 640 0 0 {name=CB1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -280 610 2 0 {name=l36 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} -280 670 2 0 {name=l37 sig_type=std_logic lab=vdda}
T {MIM: holds vbp1 to vdda} -190 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 -200 0 0 {name=CB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -280 -230 2 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -170 2 0 {name=l39 sig_type=std_logic lab=vdda}
T {MIM: holds vbp to vdda} -190 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -880 40 0 0 {name=CM model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -880 10 2 0 {name=l40 sig_type=std_logic lab=vm}
C {lab_pin.sym} -880 70 2 0 {name=l41 sig_type=std_logic lab=vss}
T {MIM: holds the cascode gates} -790 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1380 40 0 0 {name=CM1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -1380 10 2 0 {name=l42 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1380 70 2 0 {name=l43 sig_type=std_logic lab=vss}
T {MIM: holds the I1 cascode gate} -1290 30 0 0 0.2 0.2 {}
T {I1} 180 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1060 0 0 {name=MH1 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 2 0 {name=l44 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 -1060 0 0 {name=l45 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 220 -1090 2 0 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -1060 2 0 {name=l47 sig_type=std_logic lab=vdda}
T {header, 12 unit fingers, 14 uA at typ} 290 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -940 0 0 {name=MP1 l=0.2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -910 2 0 {name=l48 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 180 -940 0 0 {name=l49 sig_type=std_logic lab=vm1}
C {lab_pin.sym} 220 -970 2 0 {name=l50 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -940 2 0 {name=l51 sig_type=std_logic lab=vdda}
T {PMOS cascode at vm1: a1 held} 290 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -820 0 0 {name=MC1 l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -850 2 0 {name=l52 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 180 -820 0 0 {name=l53 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 -790 2 0 {name=l54 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 -820 2 0 {name=l55 sig_type=std_logic lab=vss}
T {self-cascode top: A0 at fast without a booster} 290 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MM1 l=0.5u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 2 0 {name=l56 sig_type=std_logic lab=b1}
C {lab_pin.sym} 180 -700 0 0 {name=l57 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 -670 2 0 {name=l58 sig_type=std_logic lab=c1}
C {lab_pin.sym} 220 -700 2 0 {name=l59 sig_type=std_logic lab=vss}
T {middle of the stack} 290 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -580 0 0 {name=MN1 l=1u w=4.2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -610 2 0 {name=l60 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 -580 0 0 {name=l61 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 -550 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -580 2 0 {name=l63 sig_type=std_logic lab=vss}
T {long bottom: V_M up, gm/Id kept} 290 -590 0 0 0.2 0.2 {}
T {REP} -920 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -1060 0 0 {name=MHV l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -1030 2 0 {name=l64 sig_type=std_logic lab=ar}
C {lab_pin.sym} -920 -1060 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -880 -1090 2 0 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -880 -1060 2 0 {name=l67 sig_type=std_logic lab=vdda}
T {V_M replica, I1/12} -810 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -940 0 0 {name=MPV l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -910 2 0 {name=l68 sig_type=std_logic lab=vm}
C {lab_pin.sym} -920 -940 0 0 {name=l69 sig_type=std_logic lab=vm}
C {lab_pin.sym} -880 -970 2 0 {name=l70 sig_type=std_logic lab=ar}
C {lab_pin.sym} -880 -940 2 0 {name=l71 sig_type=std_logic lab=vdda}
T {cascode gates of all stages} -810 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -820 0 0 {name=MCV l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -850 2 0 {name=l72 sig_type=std_logic lab=vm}
C {lab_pin.sym} -920 -820 0 0 {name=l73 sig_type=std_logic lab=vm}
C {lab_pin.sym} -880 -790 2 0 {name=l74 sig_type=std_logic lab=br}
C {lab_pin.sym} -880 -820 2 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -700 0 0 {name=MMV l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -730 2 0 {name=l76 sig_type=std_logic lab=br}
C {lab_pin.sym} -920 -700 0 0 {name=l77 sig_type=std_logic lab=vm}
C {lab_pin.sym} -880 -670 2 0 {name=l78 sig_type=std_logic lab=cr}
C {lab_pin.sym} -880 -700 2 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -580 0 0 {name=MNV l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -610 2 0 {name=l80 sig_type=std_logic lab=cr}
C {lab_pin.sym} -920 -580 0 0 {name=l81 sig_type=std_logic lab=vm}
C {lab_pin.sym} -880 -550 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -580 2 0 {name=l83 sig_type=std_logic lab=vss}
T {REP1} -1420 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -1060 0 0 {name=MHW l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -1030 2 0 {name=l84 sig_type=std_logic lab=aq}
C {lab_pin.sym} -1420 -1060 0 0 {name=l85 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} -1380 -1090 2 0 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1380 -1060 2 0 {name=l87 sig_type=std_logic lab=vdda}
T {V_M replica for I1 alone} -1310 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -940 0 0 {name=MPW l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -910 2 0 {name=l88 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1420 -940 0 0 {name=l89 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1380 -970 2 0 {name=l90 sig_type=std_logic lab=aq}
C {lab_pin.sym} -1380 -940 2 0 {name=l91 sig_type=std_logic lab=vdda}
T {kicks from I2-I5 stay off} -1310 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -820 0 0 {name=MCW l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -850 2 0 {name=l92 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1420 -820 0 0 {name=l93 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1380 -790 2 0 {name=l94 sig_type=std_logic lab=bq}
C {lab_pin.sym} -1380 -820 2 0 {name=l95 sig_type=std_logic lab=vss}
T {I1 PMOS cascode gate} -1310 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -700 0 0 {name=MMW l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -730 2 0 {name=l96 sig_type=std_logic lab=bq}
C {lab_pin.sym} -1420 -700 0 0 {name=l97 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1380 -670 2 0 {name=l98 sig_type=std_logic lab=cq}
C {lab_pin.sym} -1380 -700 2 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -580 0 0 {name=MNW l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -610 2 0 {name=l100 sig_type=std_logic lab=cq}
C {lab_pin.sym} -1420 -580 0 0 {name=l101 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -1380 -550 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -580 2 0 {name=l103 sig_type=std_logic lab=vss}
T {I2} 680 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1060 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1030 2 0 {name=l104 sig_type=std_logic lab=a2}
C {lab_pin.sym} 680 -1060 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -1090 2 0 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -1060 2 0 {name=l107 sig_type=std_logic lab=vdda}
T {one finger of each I1 device} 790 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -940 0 0 {name=MP2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -910 2 0 {name=l108 sig_type=std_logic lab=o2}
C {lab_pin.sym} 680 -940 0 0 {name=l109 sig_type=std_logic lab=vm}
C {lab_pin.sym} 720 -970 2 0 {name=l110 sig_type=std_logic lab=a2}
C {lab_pin.sym} 720 -940 2 0 {name=l111 sig_type=std_logic lab=vdda}
T {cascode gates at V_M:} 790 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -820 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -850 2 0 {name=l112 sig_type=std_logic lab=o2}
C {lab_pin.sym} 680 -820 0 0 {name=l113 sig_type=std_logic lab=vm}
C {lab_pin.sym} 720 -790 2 0 {name=l114 sig_type=std_logic lab=b2}
C {lab_pin.sym} 720 -820 2 0 {name=l115 sig_type=std_logic lab=vss}
T {no Miller onto i1o} 790 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=MM2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -730 2 0 {name=l116 sig_type=std_logic lab=b2}
C {lab_pin.sym} 680 -700 0 0 {name=l117 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 720 -670 2 0 {name=l118 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 -700 2 0 {name=l119 sig_type=std_logic lab=vss}
T {same gates as I1 at V_M1:} 790 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -580 0 0 {name=MN2 l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -610 2 0 {name=l120 sig_type=std_logic lab=c2}
C {lab_pin.sym} 680 -580 0 0 {name=l121 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 720 -550 2 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -580 2 0 {name=l123 sig_type=std_logic lab=vss}
T {V_M2 = V_M1} 790 -590 0 0 0.2 0.2 {}
T {I3} 1200 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -1060 0 0 {name=MH3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -1030 2 0 {name=l124 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1200 -1060 0 0 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 -1090 2 0 {name=l126 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 -1060 2 0 {name=l127 sig_type=std_logic lab=vdda}
T {half header: 0.6 uA, trip 25 mV below V_M} 1310 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -940 0 0 {name=MP3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -910 2 0 {name=l128 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1200 -940 0 0 {name=l129 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1240 -970 2 0 {name=l130 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1240 -940 2 0 {name=l131 sig_type=std_logic lab=vdda}
T {so I3-I5 sit at a rail in reset} 1310 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -820 0 0 {name=MC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -850 2 0 {name=l132 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1200 -820 0 0 {name=l133 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1240 -790 2 0 {name=l134 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1240 -820 2 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -700 0 0 {name=MM3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -730 2 0 {name=l136 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1200 -700 0 0 {name=l137 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1240 -670 2 0 {name=l138 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1240 -700 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -580 0 0 {name=MN3 l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -610 2 0 {name=l140 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1200 -580 0 0 {name=l141 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1240 -550 2 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -580 2 0 {name=l143 sig_type=std_logic lab=vss}
T {I4} 1720 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -1060 0 0 {name=MH4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -1030 2 0 {name=l144 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1720 -1060 0 0 {name=l145 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1760 -1090 2 0 {name=l146 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1760 -1060 2 0 {name=l147 sig_type=std_logic lab=vdda}
T {copy of I3} 1830 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -940 0 0 {name=MP4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -910 2 0 {name=l148 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1720 -940 0 0 {name=l149 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1760 -970 2 0 {name=l150 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1760 -940 2 0 {name=l151 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -820 0 0 {name=MC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -850 2 0 {name=l152 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1720 -820 0 0 {name=l153 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1760 -790 2 0 {name=l154 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1760 -820 2 0 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -700 0 0 {name=MM4 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -730 2 0 {name=l156 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1720 -700 0 0 {name=l157 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1760 -670 2 0 {name=l158 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1760 -700 2 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -580 0 0 {name=MN4 l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -610 2 0 {name=l160 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1720 -580 0 0 {name=l161 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1760 -550 2 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -580 2 0 {name=l163 sig_type=std_logic lab=vss}
T {I5} 2240 -1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -1060 0 0 {name=MH5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -1030 2 0 {name=l164 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2240 -1060 0 0 {name=l165 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 -1090 2 0 {name=l166 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 -1060 2 0 {name=l167 sig_type=std_logic lab=vdda}
T {copy of I3} 2350 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -940 0 0 {name=MP5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -910 2 0 {name=l168 sig_type=std_logic lab=out5}
C {lab_pin.sym} 2240 -940 0 0 {name=l169 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2280 -970 2 0 {name=l170 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2280 -940 2 0 {name=l171 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -820 0 0 {name=MC5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -850 2 0 {name=l172 sig_type=std_logic lab=out5}
C {lab_pin.sym} 2240 -820 0 0 {name=l173 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2280 -790 2 0 {name=l174 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2280 -820 2 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -700 0 0 {name=MM5 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -730 2 0 {name=l176 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2240 -700 0 0 {name=l177 sig_type=std_logic lab=out4}
C {lab_pin.sym} 2280 -670 2 0 {name=l178 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2280 -700 2 0 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -580 0 0 {name=MN5 l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -610 2 0 {name=l180 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2240 -580 0 0 {name=l181 sig_type=std_logic lab=out4}
C {lab_pin.sym} 2280 -550 2 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -580 2 0 {name=l183 sig_type=std_logic lab=vss}
T {Currents are set by resistors, so no start-up circuit is needed.} -400 720 0 0 0.2 0.2 {}
T {I1 has its own reference and replica: swings of I2-I5 never reach its bias.} -400 740 0 0 0.2 0.2 {}
