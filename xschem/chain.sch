v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -1240 0 0 0.3 0.3 {}
T {chain.sch : five cascode inverter stages with their bias} -400 -1210 0 0 0.3 0.3 {}
T {============================================================} -400 -1180 0 0 0.3 0.3 {}
C {iopin.sym} -700 -1100 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -1060 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -1020 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -980 0 0 {name=p4 lab=bh}
C {ipin.sym} -700 -940 0 0 {name=p5 lab=vx}
C {opin.sym} -700 -900 0 0 {name=p6 lab=i1o}
C {opin.sym} -700 -860 0 0 {name=p7 lab=out4}
C {opin.sym} -700 -820 0 0 {name=p8 lab=out5}
T {Enable on vdda} -400 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1060 0 0 {name=MXP1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -1090 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -1060 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -1030 2 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -1060 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {weak: en may be 1.08 V under 1.32 V} -190 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -940 0 0 {name=MXN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -970 2 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 -940 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -910 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -940 2 0 {name=l8 sig_type=std_logic lab=vss}
T {en from the vddd buffer} -190 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -820 0 0 {name=MXP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -850 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -820 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -790 2 0 {name=l11 sig_type=std_logic lab=ena}
C {lab_pin.sym} -280 -820 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {ena on vdda} -190 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -700 0 0 {name=MXN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -730 2 0 {name=l13 sig_type=std_logic lab=ena}
C {lab_pin.sym} -320 -700 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -670 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -700 2 0 {name=l16 sig_type=std_logic lab=vss}
T {drives MOF, MSE} -190 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -580 0 0 {name=MHP1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -610 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -580 0 0 {name=l18 sig_type=std_logic lab=bh}
C {lab_pin.sym} -280 -550 2 0 {name=l19 sig_type=std_logic lab=bhb}
C {lab_pin.sym} -280 -580 2 0 {name=l20 sig_type=std_logic lab=vdda}
T {bh from the vddd buffer, weak} -190 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -460 0 0 {name=MHN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -490 2 0 {name=l21 sig_type=std_logic lab=bhb}
C {lab_pin.sym} -320 -460 0 0 {name=l22 sig_type=std_logic lab=bh}
C {lab_pin.sym} -280 -430 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -460 2 0 {name=l24 sig_type=std_logic lab=vss}
T {as MXN1} -190 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -340 0 0 {name=MHP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -370 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -340 0 0 {name=l26 sig_type=std_logic lab=bhb}
C {lab_pin.sym} -280 -310 2 0 {name=l27 sig_type=std_logic lab=bha}
C {lab_pin.sym} -280 -340 2 0 {name=l28 sig_type=std_logic lab=vdda}
T {bha on vdda: the three hold switches} -190 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -220 0 0 {name=MHN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -250 2 0 {name=l29 sig_type=std_logic lab=bha}
C {lab_pin.sym} -320 -220 0 0 {name=l30 sig_type=std_logic lab=bhb}
C {lab_pin.sym} -280 -190 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -220 2 0 {name=l32 sig_type=std_logic lab=vss}
T {opens the holds half a clock before az} -190 -230 0 0 0.2 0.2 {}
T {Reference} 160 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -1060 0 0 {name=MRP1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -1090 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 -1060 0 0 {name=l34 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 -1030 2 0 {name=l35 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 -1060 2 0 {name=l36 sig_type=std_logic lab=vdda}
T {one unit: 1.1 uA at typ} 370 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -940 0 0 {name=MRP2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -970 2 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 -940 0 0 {name=l38 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 -910 2 0 {name=l39 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 -940 2 0 {name=l40 sig_type=std_logic lab=vdda}
T {one unit} 370 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -820 0 0 {name=MRN1 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -850 2 0 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 -820 0 0 {name=l42 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 -790 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -820 2 0 {name=l44 sig_type=std_logic lab=vss}
T {weak inversion} 370 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -700 0 0 {name=MRN2 w=80u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -730 2 0 {name=l45 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 240 -700 0 0 {name=l46 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 -670 2 0 {name=l47 sig_type=std_logic lab=ns}
C {lab_pin.sym} 280 -700 2 0 {name=l48 sig_type=std_logic lab=vss}
T {8 x MRN1: I R = n Vt ln 8} 370 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -580 0 0 {name=RREF w=0.5u l=36u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 280 -610 2 0 {name=l49 sig_type=std_logic lab=ns}
C {lab_pin.sym} 280 -550 2 0 {name=l50 sig_type=std_logic lab=vss}
T {PTAT current, vdda kept out} 370 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -460 0 0 {name=MROF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -490 2 0 {name=l51 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 -460 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 -430 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -460 2 0 {name=l54 sig_type=std_logic lab=vss}
T {enb high: reference off} 370 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -340 0 0 {name=MOF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -370 2 0 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 -340 0 0 {name=l56 sig_type=std_logic lab=ena}
C {lab_pin.sym} 280 -310 2 0 {name=l57 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 -340 2 0 {name=l58 sig_type=std_logic lab=vdda}
T {ena low: headers off} 370 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 -220 0 0 {name=CB1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 280 -250 2 0 {name=l59 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 -190 2 0 {name=l60 sig_type=std_logic lab=vdda}
T {MIM: holds the header gates} 370 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -100 0 0 {name=RISO w=0.5u l=80u model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 280 -130 2 0 {name=l61 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 -70 2 0 {name=l62 sig_type=std_logic lab=vbp}
T {keeps I2-I5 kicks off vbr} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 20 0 0 {name=CB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 280 -10 2 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 50 2 0 {name=l64 sig_type=std_logic lab=vdda}
T {MIM: holds the I2-I5 header gates} 370 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=MSU w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 110 2 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 140 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 170 2 0 {name=l67 sig_type=std_logic lab=sx}
C {lab_pin.sym} 280 140 2 0 {name=l68 sig_type=std_logic lab=vdda}
T {start-up: weak pull-up} 370 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MSS w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 2 0 {name=l69 sig_type=std_logic lab=sx}
C {lab_pin.sym} 240 260 0 0 {name=l70 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 290 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 260 2 0 {name=l72 sig_type=std_logic lab=vss}
T {copy of MRN1: releases once running} 370 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 380 0 0 {name=MSK w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 350 2 0 {name=l73 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 240 380 0 0 {name=l74 sig_type=std_logic lab=sx}
C {lab_pin.sym} 280 410 2 0 {name=l75 sig_type=std_logic lab=se}
C {lab_pin.sym} 280 380 2 0 {name=l76 sig_type=std_logic lab=vss}
T {kicks vbr low at zero current} 370 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=MSE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 470 2 0 {name=l77 sig_type=std_logic lab=se}
C {lab_pin.sym} 240 500 0 0 {name=l78 sig_type=std_logic lab=ena}
C {lab_pin.sym} 280 530 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 2 0 {name=l80 sig_type=std_logic lab=vss}
T {start-up only when enabled} 370 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 620 0 0 {name=MBP w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 590 2 0 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 620 0 0 {name=l82 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 280 650 2 0 {name=l83 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 620 2 0 {name=l84 sig_type=std_logic lab=vdda}
T {quarter unit} 370 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=MDP w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 710 2 0 {name=l85 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 240 740 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 770 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 740 2 0 {name=l88 sig_type=std_logic lab=vss}
T {dense diode: I2-I5 PMOS cascode gate} 370 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=MKP w=5u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 860 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 890 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 860 2 0 {name=l92 sig_type=std_logic lab=vss}
T {MOS cap} 370 850 0 0 0.2 0.2 {}
T {I1 replica and bias} 720 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1060 0 0 {name=MRA w=28u l=1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -1090 2 0 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -1060 0 0 {name=l94 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 840 -1030 2 0 {name=l95 sig_type=std_logic lab=ar}
C {lab_pin.sym} 840 -1060 2 0 {name=l96 sig_type=std_logic lab=vdda}
T {7 units: 4 to the replica, 3 to the diodes} 930 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -940 0 0 {name=RSH w=0.5u l=20u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 840 -970 2 0 {name=l97 sig_type=std_logic lab=ar}
C {lab_pin.sym} 840 -910 2 0 {name=l98 sig_type=std_logic lab=sr}
T {I R: a1 sits 0.4 V above V_M1, PTAT like vdsat} 930 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -820 0 0 {name=MNCR w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -850 2 0 {name=l99 sig_type=std_logic lab=sr}
C {lab_pin.sym} 800 -820 0 0 {name=l100 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 840 -790 2 0 {name=l101 sig_type=std_logic lab=nr}
C {lab_pin.sym} 840 -820 2 0 {name=l102 sig_type=std_logic lab=vss}
T {replica of MNC1 at half} 930 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -700 0 0 {name=MNR w=0.2u l=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -730 2 0 {name=l103 sig_type=std_logic lab=nr}
C {lab_pin.sym} 800 -700 0 0 {name=l104 sig_type=std_logic lab=sr}
C {lab_pin.sym} 840 -670 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -700 2 0 {name=l106 sig_type=std_logic lab=vss}
T {narrow replica: sr follows V_M1, about 50 mV above it} 930 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -580 0 0 {name=MRC w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -610 2 0 {name=l107 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -580 0 0 {name=l108 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 840 -550 2 0 {name=l109 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 840 -580 2 0 {name=l110 sig_type=std_logic lab=vdda}
T {one unit} 930 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -460 0 0 {name=MDCN w=0.4u l=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -490 2 0 {name=l111 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 800 -460 0 0 {name=l112 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 840 -430 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -460 2 0 {name=l114 sig_type=std_logic lab=vss}
T {long diode: n1 above MN1's vdsat} 930 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -340 0 0 {name=MFR w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -370 2 0 {name=l115 sig_type=std_logic lab=ar}
C {lab_pin.sym} 800 -340 0 0 {name=l116 sig_type=std_logic lab=fr}
C {lab_pin.sym} 840 -310 2 0 {name=l117 sig_type=std_logic lab=fr}
C {lab_pin.sym} 840 -340 2 0 {name=l118 sig_type=std_logic lab=ar}
T {MF at one eighth: fr = a1 - Vsg_MF} 930 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -220 0 0 {name=MIFR w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -250 2 0 {name=l119 sig_type=std_logic lab=fr}
C {lab_pin.sym} 800 -220 0 0 {name=l120 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 840 -190 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -220 2 0 {name=l122 sig_type=std_logic lab=vss}
T {one unit} 930 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 0 {name=MPR w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -130 2 0 {name=l123 sig_type=std_logic lab=ar}
C {lab_pin.sym} 800 -100 0 0 {name=l124 sig_type=std_logic lab=pr}
C {lab_pin.sym} 840 -70 2 0 {name=l125 sig_type=std_logic lab=pr}
C {lab_pin.sym} 840 -100 2 0 {name=l126 sig_type=std_logic lab=ar}
T {MP1 at one eighth: sets I1's current} 930 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 20 0 0 {name=MIPR w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -10 2 0 {name=l127 sig_type=std_logic lab=pr}
C {lab_pin.sym} 800 20 0 0 {name=l128 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 840 50 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 20 2 0 {name=l130 sig_type=std_logic lab=vss}
T {one unit} 930 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 140 0 0 {name=MBC1 w=0.7u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 110 2 0 {name=l131 sig_type=std_logic lab=ar}
C {lab_pin.sym} 800 140 0 0 {name=l132 sig_type=std_logic lab=vcp1}
C {lab_pin.sym} 840 170 2 0 {name=l133 sig_type=std_logic lab=vcp1}
C {lab_pin.sym} 840 140 2 0 {name=l134 sig_type=std_logic lab=ar}
T {narrow diode: MP1 keeps its vdsat} 930 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 260 0 0 {name=MIC1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 230 2 0 {name=l135 sig_type=std_logic lab=vcp1}
C {lab_pin.sym} 800 260 0 0 {name=l136 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 840 290 2 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 260 2 0 {name=l138 sig_type=std_logic lab=vss}
T {one unit} 930 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 380 0 0 {name=MKP1 w=5u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 350 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 380 0 0 {name=l140 sig_type=std_logic lab=vcp1}
C {lab_pin.sym} 840 410 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 380 2 0 {name=l142 sig_type=std_logic lab=vss}
T {MOS cap} 930 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 500 0 0 {name=MRB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 470 2 0 {name=l143 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 500 0 0 {name=l144 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 840 530 2 0 {name=l145 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 840 500 2 0 {name=l146 sig_type=std_logic lab=vdda}
T {one unit} 930 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 620 0 0 {name=MDF w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 590 2 0 {name=l147 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 800 620 0 0 {name=l148 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 840 650 2 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 620 2 0 {name=l150 sig_type=std_logic lab=vss}
T {sink diode, 1 um^2: each sink its own finger} 930 610 0 0 0.2 0.2 {}
T {Holds (open while bh is low)} 1280 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -1060 0 0 {name=MSW1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -1090 2 0 {name=l151 sig_type=std_logic lab=fr}
C {lab_pin.sym} 1360 -1060 0 0 {name=l152 sig_type=std_logic lab=bha}
C {lab_pin.sym} 1400 -1030 2 0 {name=l153 sig_type=std_logic lab=vfg}
C {lab_pin.sym} 1400 -1060 2 0 {name=l154 sig_type=std_logic lab=vss}
T {samples the FVF gate; narrowest switch, least injection on CH1} 1490 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -940 0 0 {name=CH1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -970 2 0 {name=l155 sig_type=std_logic lab=vfg}
C {lab_pin.sym} 1400 -910 2 0 {name=l156 sig_type=std_logic lab=vss}
T {2.4 pF: MF's gate current, 12-20 pA, droops it 120 uV in 12 us at fast} 1490 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -820 0 0 {name=MSW3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -850 2 0 {name=l157 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1360 -820 0 0 {name=l158 sig_type=std_logic lab=bha}
C {lab_pin.sym} 1400 -790 2 0 {name=l159 sig_type=std_logic lab=vbfh}
C {lab_pin.sym} 1400 -820 2 0 {name=l160 sig_type=std_logic lab=vss}
T {samples the FVF sink gate} 1490 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -700 0 0 {name=CH3 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -730 2 0 {name=l161 sig_type=std_logic lab=vbfh}
C {lab_pin.sym} 1400 -670 2 0 {name=l162 sig_type=std_logic lab=vss}
T {4 pF: MIF's gate current, 60 pA at fast, droops it 190 uV in 12 us} 1490 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -580 0 0 {name=MSW2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -610 2 0 {name=l163 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1360 -580 0 0 {name=l164 sig_type=std_logic lab=bha}
C {lab_pin.sym} 1400 -550 2 0 {name=l165 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1400 -580 2 0 {name=l166 sig_type=std_logic lab=vss}
T {samples MP1's gate; opens first} 1490 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -460 0 0 {name=CCP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -490 2 0 {name=l167 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1400 -430 2 0 {name=l168 sig_type=std_logic lab=vgp}
T {4 pF: MP1 driven from vx, droop below 0.1 LSB} 1490 -470 0 0 0.2 0.2 {}
T {I1 rail a1: flipped voltage follower} 1840 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -1060 0 0 {name=MH1 w=96u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -1090 2 0 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 -1060 0 0 {name=l170 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1960 -1030 2 0 {name=l171 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1960 -1060 2 0 {name=l172 sig_type=std_logic lab=vdda}
T {24 units: core, MF and the shunt's share} 2050 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -940 0 0 {name=MF w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -970 2 0 {name=l173 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1920 -940 0 0 {name=l174 sig_type=std_logic lab=vfg}
C {lab_pin.sym} 1960 -910 2 0 {name=l175 sig_type=std_logic lab=x}
C {lab_pin.sym} 1960 -940 2 0 {name=l176 sig_type=std_logic lab=a1}
T {8 units, weak inversion: its noise reaches a1} 2050 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -820 0 0 {name=MIF w=4u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -850 2 0 {name=l177 sig_type=std_logic lab=x}
C {lab_pin.sym} 1920 -820 0 0 {name=l178 sig_type=std_logic lab=vbfh}
C {lab_pin.sym} 1960 -790 2 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -820 2 0 {name=l180 sig_type=std_logic lab=vss}
T {8 x MDF, held gate of 8 um^2: its gate current droops CH3 2.5 mV in 16 us at fast with 32 um^2} 2050 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -700 0 0 {name=MS w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -730 2 0 {name=l181 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1920 -700 0 0 {name=l182 sig_type=std_logic lab=x}
C {lab_pin.sym} 1960 -670 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -700 2 0 {name=l184 sig_type=std_logic lab=vss}
T {shunt: takes what core and MF leave} 2050 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -580 0 0 {name=MCC w=5u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -610 2 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -580 0 0 {name=l186 sig_type=std_logic lab=x}
C {lab_pin.sym} 1960 -550 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -580 2 0 {name=l188 sig_type=std_logic lab=vss}
T {MOS cap: the loop's dominant pole at x} 2050 -590 0 0 0.2 0.2 {}
T {I1} 2400 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1060 0 0 {name=MP1 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1090 2 0 {name=l189 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2480 -1060 0 0 {name=l190 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2520 -1030 2 0 {name=l191 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2520 -1060 2 0 {name=l192 sig_type=std_logic lab=a1}
T {input through CCP: 8 units, weak inversion} 2610 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -940 0 0 {name=MPC1 w=16u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -970 2 0 {name=l193 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2480 -940 0 0 {name=l194 sig_type=std_logic lab=vcp1}
C {lab_pin.sym} 2520 -910 2 0 {name=l195 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 2520 -940 2 0 {name=l196 sig_type=std_logic lab=a1}
T {cascode at vcp1, wide: low vdsat} 2610 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -820 0 0 {name=MNC1 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -850 2 0 {name=l197 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 2480 -820 0 0 {name=l198 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2520 -790 2 0 {name=l199 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2520 -820 2 0 {name=l200 sig_type=std_logic lab=vss}
T {cascode at vcn1} 2610 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -700 0 0 {name=MN1 w=0.75u l=0.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -730 2 0 {name=l201 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2480 -700 0 0 {name=l202 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2520 -670 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -700 2 0 {name=l204 sig_type=std_logic lab=vss}
T {input on vx: sets V_M1, 0.502 / 0.539 / 0.502 V; 54 mV lower at slow than 0.4u/0.6u x 2, for the switch's gate drive} 2610 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -580 0 0 {name=MRL w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -610 2 0 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 -580 0 0 {name=l206 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2520 -550 2 0 {name=l207 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2520 -580 2 0 {name=l208 sig_type=std_logic lab=vdda}
T {one unit} 2610 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -460 0 0 {name=MNL w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -490 2 0 {name=l209 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2480 -460 0 0 {name=l210 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2520 -430 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -460 2 0 {name=l212 sig_type=std_logic lab=vss}
T {return of RL near V_M1} 2610 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2520 -340 0 0 {name=RL w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 2520 -370 2 0 {name=l213 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 2520 -310 2 0 {name=l214 sig_type=std_logic lab=sl}
T {1.1 MOhm: bounds A0 and the time constant} 2610 -350 0 0 0.2 0.2 {}
T {I2} 2960 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -1060 0 0 {name=MH2 w=20u l=1u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -1090 2 0 {name=l215 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3040 -1060 0 0 {name=l216 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3080 -1030 2 0 {name=l217 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3080 -1060 2 0 {name=l218 sig_type=std_logic lab=vdda}
T {header, 5 units: I_M2 near MN1's current per finger} 3170 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -940 0 0 {name=MP2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -970 2 0 {name=l219 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3040 -940 0 0 {name=l220 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 3080 -910 2 0 {name=l221 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3080 -940 2 0 {name=l222 sig_type=std_logic lab=a2}
T {input} 3170 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -820 0 0 {name=MPC2 w=1.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -850 2 0 {name=l223 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3040 -820 0 0 {name=l224 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3080 -790 2 0 {name=l225 sig_type=std_logic lab=o2}
C {lab_pin.sym} 3080 -820 2 0 {name=l226 sig_type=std_logic lab=a2}
T {cascode at vcp} 3170 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -700 0 0 {name=MNC2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -730 2 0 {name=l227 sig_type=std_logic lab=o2}
C {lab_pin.sym} 3040 -700 0 0 {name=l228 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3080 -670 2 0 {name=l229 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3080 -700 2 0 {name=l230 sig_type=std_logic lab=vss}
T {cascode at own replica} 3170 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -580 0 0 {name=MN2 w=0.25u l=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -610 2 0 {name=l231 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3040 -580 0 0 {name=l232 sig_type=std_logic lab=i1o}
C {lab_pin.sym} 3080 -550 2 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -580 2 0 {name=l234 sig_type=std_logic lab=vss}
T {input: one finger of MN1 at its current, V_M2 near V_M1} 3170 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -460 0 0 {name=MSP2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -490 2 0 {name=l235 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3040 -460 0 0 {name=l236 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3080 -430 2 0 {name=l237 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3080 -460 2 0 {name=l238 sig_type=std_logic lab=a2}
T {shunt replica} 3170 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -340 0 0 {name=MSN2 w=0.25u l=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -370 2 0 {name=l239 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3040 -340 0 0 {name=l240 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3080 -310 2 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -340 2 0 {name=l242 sig_type=std_logic lab=vss}
T {shunt replica, as MN2} 3170 -350 0 0 0.2 0.2 {}
T {I3} 3520 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -1060 0 0 {name=MH3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -1090 2 0 {name=l243 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3600 -1060 0 0 {name=l244 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3640 -1030 2 0 {name=l245 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3640 -1060 2 0 {name=l246 sig_type=std_logic lab=vdda}
T {header, one unit: core gets a quarter} 3730 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -940 0 0 {name=MP3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -970 2 0 {name=l247 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3600 -940 0 0 {name=l248 sig_type=std_logic lab=o2}
C {lab_pin.sym} 3640 -910 2 0 {name=l249 sig_type=std_logic lab=p3}
C {lab_pin.sym} 3640 -940 2 0 {name=l250 sig_type=std_logic lab=a3}
T {input} 3730 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -820 0 0 {name=MPC3 w=0.38u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -850 2 0 {name=l251 sig_type=std_logic lab=p3}
C {lab_pin.sym} 3600 -820 0 0 {name=l252 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3640 -790 2 0 {name=l253 sig_type=std_logic lab=o3}
C {lab_pin.sym} 3640 -820 2 0 {name=l254 sig_type=std_logic lab=a3}
T {cascode at vcp} 3730 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -700 0 0 {name=MNC3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -730 2 0 {name=l255 sig_type=std_logic lab=o3}
C {lab_pin.sym} 3600 -700 0 0 {name=l256 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3640 -670 2 0 {name=l257 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3640 -700 2 0 {name=l258 sig_type=std_logic lab=vss}
T {cascode at own replica} 3730 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -580 0 0 {name=MN3 w=0.15u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -610 2 0 {name=l259 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 -580 0 0 {name=l260 sig_type=std_logic lab=o2}
C {lab_pin.sym} 3640 -550 2 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 -580 2 0 {name=l262 sig_type=std_logic lab=vss}
T {input, one minimum finger} 3730 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -460 0 0 {name=MSP3 w=6u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -490 2 0 {name=l263 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3600 -460 0 0 {name=l264 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3640 -430 2 0 {name=l265 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3640 -460 2 0 {name=l266 sig_type=std_logic lab=a3}
T {shunt 3 x core: a moves less} 3730 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -340 0 0 {name=MSN3 w=0.45u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -370 2 0 {name=l267 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3600 -340 0 0 {name=l268 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3640 -310 2 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 -340 2 0 {name=l270 sig_type=std_logic lab=vss}
T {shunt 3 x core} 3730 -350 0 0 0.2 0.2 {}
T {I4} 4080 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -1060 0 0 {name=MH4 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 -1090 2 0 {name=l271 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4160 -1060 0 0 {name=l272 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4200 -1030 2 0 {name=l273 sig_type=std_logic lab=a4}
C {lab_pin.sym} 4200 -1060 2 0 {name=l274 sig_type=std_logic lab=vdda}
T {header, one unit: core gets a quarter} 4290 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -940 0 0 {name=MP4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 -970 2 0 {name=l275 sig_type=std_logic lab=a4}
C {lab_pin.sym} 4160 -940 0 0 {name=l276 sig_type=std_logic lab=o3}
C {lab_pin.sym} 4200 -910 2 0 {name=l277 sig_type=std_logic lab=p4}
C {lab_pin.sym} 4200 -940 2 0 {name=l278 sig_type=std_logic lab=a4}
T {input} 4290 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -820 0 0 {name=MPC4 w=0.38u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 -850 2 0 {name=l279 sig_type=std_logic lab=p4}
C {lab_pin.sym} 4160 -820 0 0 {name=l280 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4200 -790 2 0 {name=l281 sig_type=std_logic lab=out4}
C {lab_pin.sym} 4200 -820 2 0 {name=l282 sig_type=std_logic lab=a4}
T {cascode at vcp} 4290 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -700 0 0 {name=MNC4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -730 2 0 {name=l283 sig_type=std_logic lab=out4}
C {lab_pin.sym} 4160 -700 0 0 {name=l284 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4200 -670 2 0 {name=l285 sig_type=std_logic lab=n4}
C {lab_pin.sym} 4200 -700 2 0 {name=l286 sig_type=std_logic lab=vss}
T {cascode at own replica} 4290 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -580 0 0 {name=MN4 w=0.15u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -610 2 0 {name=l287 sig_type=std_logic lab=n4}
C {lab_pin.sym} 4160 -580 0 0 {name=l288 sig_type=std_logic lab=o3}
C {lab_pin.sym} 4200 -550 2 0 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 -580 2 0 {name=l290 sig_type=std_logic lab=vss}
T {input, one minimum finger} 4290 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -460 0 0 {name=MSP4 w=6u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 -490 2 0 {name=l291 sig_type=std_logic lab=a4}
C {lab_pin.sym} 4160 -460 0 0 {name=l292 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4200 -430 2 0 {name=l293 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4200 -460 2 0 {name=l294 sig_type=std_logic lab=a4}
T {shunt 3 x core: a moves less} 4290 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -340 0 0 {name=MSN4 w=0.45u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -370 2 0 {name=l295 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4160 -340 0 0 {name=l296 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4200 -310 2 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 -340 2 0 {name=l298 sig_type=std_logic lab=vss}
T {shunt 3 x core} 4290 -350 0 0 0.2 0.2 {}
T {I5} 4640 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -1060 0 0 {name=MH5 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 -1090 2 0 {name=l299 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4720 -1060 0 0 {name=l300 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4760 -1030 2 0 {name=l301 sig_type=std_logic lab=a5}
C {lab_pin.sym} 4760 -1060 2 0 {name=l302 sig_type=std_logic lab=vdda}
T {header, one unit: core gets a quarter} 4850 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -940 0 0 {name=MP5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 -970 2 0 {name=l303 sig_type=std_logic lab=a5}
C {lab_pin.sym} 4720 -940 0 0 {name=l304 sig_type=std_logic lab=out4}
C {lab_pin.sym} 4760 -910 2 0 {name=l305 sig_type=std_logic lab=p5}
C {lab_pin.sym} 4760 -940 2 0 {name=l306 sig_type=std_logic lab=a5}
T {input} 4850 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -820 0 0 {name=MPC5 w=0.38u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 -850 2 0 {name=l307 sig_type=std_logic lab=p5}
C {lab_pin.sym} 4720 -820 0 0 {name=l308 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4760 -790 2 0 {name=l309 sig_type=std_logic lab=out5}
C {lab_pin.sym} 4760 -820 2 0 {name=l310 sig_type=std_logic lab=a5}
T {cascode at vcp} 4850 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 -700 0 0 {name=MNC5 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 -730 2 0 {name=l311 sig_type=std_logic lab=out5}
C {lab_pin.sym} 4720 -700 0 0 {name=l312 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4760 -670 2 0 {name=l313 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4760 -700 2 0 {name=l314 sig_type=std_logic lab=vss}
T {cascode at own replica} 4850 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 -580 0 0 {name=MN5 w=0.15u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 -610 2 0 {name=l315 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4720 -580 0 0 {name=l316 sig_type=std_logic lab=out4}
C {lab_pin.sym} 4760 -550 2 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4760 -580 2 0 {name=l318 sig_type=std_logic lab=vss}
T {input, one minimum finger} 4850 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -460 0 0 {name=MSP5 w=6u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 -490 2 0 {name=l319 sig_type=std_logic lab=a5}
C {lab_pin.sym} 4720 -460 0 0 {name=l320 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4760 -430 2 0 {name=l321 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4760 -460 2 0 {name=l322 sig_type=std_logic lab=a5}
T {shunt 3 x core: a moves less} 4850 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 -340 0 0 {name=MSN5 w=0.45u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 -370 2 0 {name=l323 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4720 -340 0 0 {name=l324 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4760 -310 2 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4760 -340 2 0 {name=l326 sig_type=std_logic lab=vss}
T {shunt 3 x core} 4850 -350 0 0 0.2 0.2 {}
T {I1's PMOS input is driven from vx through CCP and biased by the replica MPR, sampled while bh is high.} -700 1700 0 0 0.2 0.2 {}
T {Its rail a1 is held by a flipped voltage follower (MF, MIF, MS) whose gates are sampled from the replica:} -700 1720 0 0 0.2 0.2 {}
T {a1 stays 0.4 V above V_M1 whatever the core takes, and the header's and the reference's noise go to MS.} -700 1740 0 0 0.2 0.2 {}
T {The three holds open half a clock or more before the auto-zero switch, which then stores the held bias's offset.} -700 1760 0 0 0.2 0.2 {}
T {I2-I5 run from header nodes held by shunt replicas; the reference is self-biased and MSU, MSS and MSK start it.} -700 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -1060 0 0 {name=MSWP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1090 2 0 {name=lMSWP1d sig_type=std_logic lab=fr}
C {lab_pin.sym} 1140 -1060 0 0 {name=lMSWP1g sig_type=std_logic lab=bhb}
C {lab_pin.sym} 1180 -1030 2 0 {name=lMSWP1s sig_type=std_logic lab=vfg}
C {lab_pin.sym} 1180 -1060 2 0 {name=lMSWP1b sig_type=std_logic lab=vdda}
T {PMOS half: fr sits 0.4-0.8 V} 1140 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -580 0 0 {name=MSWP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -610 2 0 {name=lMSWP2d sig_type=std_logic lab=pr}
C {lab_pin.sym} 1140 -580 0 0 {name=lMSWP2g sig_type=std_logic lab=bhb}
C {lab_pin.sym} 1180 -550 2 0 {name=lMSWP2s sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1180 -580 2 0 {name=lMSWP2b sig_type=std_logic lab=vdda}
T {PMOS half: pr near 0.63 V at ss, 125 C, where the NMOS alone let vgp lag} 1140 -530 0 0 0.2 0.2 {}
