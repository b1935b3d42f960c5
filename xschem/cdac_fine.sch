v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_fine: 6-bit binary MIM array with plate drivers} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=vref}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=top}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=b5}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=b4}
C {ipin.sym} -900 -400 0 0 {name=p6 lab=b3}
C {ipin.sym} -900 -360 0 0 {name=p7 lab=b2}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=b1}
C {ipin.sym} -900 -280 0 0 {name=p9 lab=b0}
C {ipin.sym} -900 -240 0 0 {name=p10 lab=ped}
T {bit 5 driver: input high puts bp5 at vref} -420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -370 0 0 {name=MP1_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -370 0 0 {name=l1 sig_type=std_logic lab=b5}
C {lab_pin.sym} -380 -340 0 0 {name=l2 sig_type=std_logic lab=d5}
C {lab_pin.sym} -380 -400 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 -370 0 0 {name=l4 sig_type=std_logic lab=vref}
T {drives 3 fF of MP2/MN2} -340 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -230 0 0 {name=MN1_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -230 0 0 {name=l5 sig_type=std_logic lab=b5}
C {lab_pin.sym} -380 -260 0 0 {name=l6 sig_type=std_logic lab=d5}
C {lab_pin.sym} -380 -200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives 3 fF of MP2/MN2} -340 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -370 0 0 {name=MP2_5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -370 0 0 {name=l9 sig_type=std_logic lab=d5}
C {lab_pin.sym} -60 -340 0 0 {name=l10 sig_type=std_logic lab=bp5}
C {lab_pin.sym} -60 -400 0 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 -370 0 0 {name=l12 sig_type=std_logic lab=vref}
T {0.6 pF at wcs, tau 1 ns at slow} -20 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -230 0 0 {name=MN2_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -230 0 0 {name=l13 sig_type=std_logic lab=d5}
C {lab_pin.sym} -60 -260 0 0 {name=l14 sig_type=std_logic lab=bp5}
C {lab_pin.sym} -60 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -230 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pull-down, 1.5 kOhm at slow} -20 -240 0 0 0.15 0.15 {}
T {bit 4 driver: input high puts bp4 at vref} -420 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 10 0 0 {name=MP1_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 10 0 0 {name=l17 sig_type=std_logic lab=b4}
C {lab_pin.sym} -380 40 0 0 {name=l18 sig_type=std_logic lab=d4}
C {lab_pin.sym} -380 -20 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 10 0 0 {name=l20 sig_type=std_logic lab=vref}
T {minimum} -340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MN1_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 150 0 0 {name=l21 sig_type=std_logic lab=b4}
C {lab_pin.sym} -380 120 0 0 {name=l22 sig_type=std_logic lab=d4}
C {lab_pin.sym} -380 180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 150 0 0 {name=l24 sig_type=std_logic lab=vss}
T {minimum} -340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 10 0 0 {name=MP2_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 10 0 0 {name=l25 sig_type=std_logic lab=d4}
C {lab_pin.sym} -60 40 0 0 {name=l26 sig_type=std_logic lab=bp4}
C {lab_pin.sym} -60 -20 0 0 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 10 0 0 {name=l28 sig_type=std_logic lab=vref}
T {half of bit 5} -20 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 150 0 0 {name=MN2_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 150 0 0 {name=l29 sig_type=std_logic lab=d4}
C {lab_pin.sym} -60 120 0 0 {name=l30 sig_type=std_logic lab=bp4}
C {lab_pin.sym} -60 180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half of bit 5} -20 140 0 0 0.15 0.15 {}
T {bit 3 driver: input high puts bp3 at vref} -420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 390 0 0 {name=MP1_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 390 0 0 {name=l33 sig_type=std_logic lab=b3}
C {lab_pin.sym} -380 420 0 0 {name=l34 sig_type=std_logic lab=d3}
C {lab_pin.sym} -380 360 0 0 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 390 0 0 {name=l36 sig_type=std_logic lab=vref}
T {minimum} -340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 530 0 0 {name=MN1_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 530 0 0 {name=l37 sig_type=std_logic lab=b3}
C {lab_pin.sym} -380 500 0 0 {name=l38 sig_type=std_logic lab=d3}
C {lab_pin.sym} -380 560 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {minimum} -340 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 390 0 0 {name=MP2_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 390 0 0 {name=l41 sig_type=std_logic lab=d3}
C {lab_pin.sym} -60 420 0 0 {name=l42 sig_type=std_logic lab=bp3}
C {lab_pin.sym} -60 360 0 0 {name=l43 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 390 0 0 {name=l44 sig_type=std_logic lab=vref}
T {8 units} -20 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 530 0 0 {name=MN2_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 530 0 0 {name=l45 sig_type=std_logic lab=d3}
C {lab_pin.sym} -60 500 0 0 {name=l46 sig_type=std_logic lab=bp3}
C {lab_pin.sym} -60 560 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 530 0 0 {name=l48 sig_type=std_logic lab=vss}
T {8 units} -20 520 0 0 0.15 0.15 {}
T {bit 2 driver: input high puts bp2 at vref} -420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 770 0 0 {name=MP1_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 770 0 0 {name=l49 sig_type=std_logic lab=b2}
C {lab_pin.sym} -380 800 0 0 {name=l50 sig_type=std_logic lab=d2}
C {lab_pin.sym} -380 740 0 0 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 770 0 0 {name=l52 sig_type=std_logic lab=vref}
T {minimum, 1 fF input} -340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 910 0 0 {name=MN1_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 910 0 0 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} -380 880 0 0 {name=l54 sig_type=std_logic lab=d2}
C {lab_pin.sym} -380 940 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 910 0 0 {name=l56 sig_type=std_logic lab=vss}
T {minimum, 1 fF input} -340 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 770 0 0 {name=MP2_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 770 0 0 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} -60 800 0 0 {name=l58 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -60 740 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 770 0 0 {name=l60 sig_type=std_logic lab=vref}
T {minimum, 2x for hole mobility} -20 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 910 0 0 {name=MN2_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 910 0 0 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} -60 880 0 0 {name=l62 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -60 940 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 910 0 0 {name=l64 sig_type=std_logic lab=vss}
T {minimum} -20 900 0 0 0.15 0.15 {}
T {bit 1 driver: input high puts bp1 at vref} -420 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1150 0 0 {name=MP1_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1150 0 0 {name=l65 sig_type=std_logic lab=b1}
C {lab_pin.sym} -380 1180 0 0 {name=l66 sig_type=std_logic lab=d1}
C {lab_pin.sym} -380 1120 0 0 {name=l67 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 1150 0 0 {name=l68 sig_type=std_logic lab=vref}
T {minimum, 1 fF input} -340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1290 0 0 {name=MN1_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1290 0 0 {name=l69 sig_type=std_logic lab=b1}
C {lab_pin.sym} -380 1260 0 0 {name=l70 sig_type=std_logic lab=d1}
C {lab_pin.sym} -380 1320 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1290 0 0 {name=l72 sig_type=std_logic lab=vss}
T {minimum, 1 fF input} -340 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1150 0 0 {name=MP2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1150 0 0 {name=l73 sig_type=std_logic lab=d1}
C {lab_pin.sym} -60 1180 0 0 {name=l74 sig_type=std_logic lab=bp1}
C {lab_pin.sym} -60 1120 0 0 {name=l75 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 1150 0 0 {name=l76 sig_type=std_logic lab=vref}
T {minimum, 2x for hole mobility} -20 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1290 0 0 {name=MN2_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1290 0 0 {name=l77 sig_type=std_logic lab=d1}
C {lab_pin.sym} -60 1260 0 0 {name=l78 sig_type=std_logic lab=bp1}
C {lab_pin.sym} -60 1320 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1290 0 0 {name=l80 sig_type=std_logic lab=vss}
T {minimum} -20 1280 0 0 0.15 0.15 {}
T {bit 0 driver: input high puts bp0 at vref} -420 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1530 0 0 {name=MP1_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1530 0 0 {name=l81 sig_type=std_logic lab=b0}
C {lab_pin.sym} -380 1560 0 0 {name=l82 sig_type=std_logic lab=d0}
C {lab_pin.sym} -380 1500 0 0 {name=l83 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 1530 0 0 {name=l84 sig_type=std_logic lab=vref}
T {minimum, 1 fF input} -340 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1670 0 0 {name=MN1_0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1670 0 0 {name=l85 sig_type=std_logic lab=b0}
C {lab_pin.sym} -380 1640 0 0 {name=l86 sig_type=std_logic lab=d0}
C {lab_pin.sym} -380 1700 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1670 0 0 {name=l88 sig_type=std_logic lab=vss}
T {minimum, 1 fF input} -340 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1530 0 0 {name=MP2_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1530 0 0 {name=l89 sig_type=std_logic lab=d0}
C {lab_pin.sym} -60 1560 0 0 {name=l90 sig_type=std_logic lab=bp0}
C {lab_pin.sym} -60 1500 0 0 {name=l91 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 1530 0 0 {name=l92 sig_type=std_logic lab=vref}
T {minimum, 2x for hole mobility} -20 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1670 0 0 {name=MN2_0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1670 0 0 {name=l93 sig_type=std_logic lab=d0}
C {lab_pin.sym} -60 1640 0 0 {name=l94 sig_type=std_logic lab=bp0}
C {lab_pin.sym} -60 1700 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1670 0 0 {name=l96 sig_type=std_logic lab=vss}
T {minimum} -20 1660 0 0 0.15 0.15 {}
T {pedestal driver: input high puts bpp at vref} -420 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1910 0 0 {name=MP1_P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1910 0 0 {name=l97 sig_type=std_logic lab=ped}
C {lab_pin.sym} -380 1940 0 0 {name=l98 sig_type=std_logic lab=dp}
C {lab_pin.sym} -380 1880 0 0 {name=l99 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 1910 0 0 {name=l100 sig_type=std_logic lab=vref}
T {minimum, 1 fF input} -340 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2050 0 0 {name=MN1_P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 2050 0 0 {name=l101 sig_type=std_logic lab=ped}
C {lab_pin.sym} -380 2020 0 0 {name=l102 sig_type=std_logic lab=dp}
C {lab_pin.sym} -380 2080 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 2050 0 0 {name=l104 sig_type=std_logic lab=vss}
T {minimum, 1 fF input} -340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1910 0 0 {name=MP2_P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1910 0 0 {name=l105 sig_type=std_logic lab=dp}
C {lab_pin.sym} -60 1940 0 0 {name=l106 sig_type=std_logic lab=bpp}
C {lab_pin.sym} -60 1880 0 0 {name=l107 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 1910 0 0 {name=l108 sig_type=std_logic lab=vref}
T {minimum, 2x for hole mobility} -20 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 2050 0 0 {name=MN2_P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 2050 0 0 {name=l109 sig_type=std_logic lab=dp}
C {lab_pin.sym} -60 2020 0 0 {name=l110 sig_type=std_logic lab=bpp}
C {lab_pin.sym} -60 2080 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 2050 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum} -20 2040 0 0 0.15 0.15 {}
T {unit 3.22 x 3.22 um (3.215 um centred falls off the 5 nm grid): 15.55 fF area + 0.52 fF edge at typ (16.07 fF)} 900 -500 0 0 0.2 0.2 {}
T {pedestal XUP 2.19 x 2.19 um: 7.54 fF at typ, with its 0.69 fF of drawn wiring half of the drawn unit (16.07 fF and 0.43 fF). Dummies XUD0..35 form the ring, both plates on vss, so no dummy loads V_X} 900 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=UD0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -270 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -300 0 0 {name=UD1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 -270 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=UD2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -270 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 -300 0 0 {name=UD3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -330 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 -270 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=UD4 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -270 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 -300 0 0 {name=UD5 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -330 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 -270 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=UD6 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -270 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 -300 0 0 {name=UD7 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -330 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 -270 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 -300 0 0 {name=UD8 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -270 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 -300 0 0 {name=UD9 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -330 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 -270 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -140 0 0 {name=UD10 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -170 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -110 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -140 0 0 {name=U5_0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -170 0 0 {name=l135 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 -110 0 0 {name=l136 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1200 -140 0 0 {name=U4_0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -170 0 0 {name=l137 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 -110 0 0 {name=l138 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1350 -140 0 0 {name=U5_1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -170 0 0 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 -110 0 0 {name=l140 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1500 -140 0 0 {name=U4_1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 0 {name=l141 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 -110 0 0 {name=l142 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1650 -140 0 0 {name=U4_2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -170 0 0 {name=l143 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 -110 0 0 {name=l144 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1800 -140 0 0 {name=U5_2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -170 0 0 {name=l145 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 -110 0 0 {name=l146 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1950 -140 0 0 {name=U4_3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -170 0 0 {name=l147 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 -110 0 0 {name=l148 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2100 -140 0 0 {name=U5_3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -170 0 0 {name=l149 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 -110 0 0 {name=l150 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2250 -140 0 0 {name=UD11 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -170 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 -110 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 20 0 0 {name=UD12 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -10 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 50 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 20 0 0 {name=U4_4 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -10 0 0 {name=l155 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 50 0 0 {name=l156 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1200 20 0 0 {name=U5_4 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -10 0 0 {name=l157 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 50 0 0 {name=l158 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1350 20 0 0 {name=U3_0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -10 0 0 {name=l159 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 50 0 0 {name=l160 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1500 20 0 0 {name=U5_5 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -10 0 0 {name=l161 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 50 0 0 {name=l162 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1650 20 0 0 {name=U5_6 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -10 0 0 {name=l163 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 50 0 0 {name=l164 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1800 20 0 0 {name=U3_1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -10 0 0 {name=l165 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 50 0 0 {name=l166 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1950 20 0 0 {name=U5_7 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -10 0 0 {name=l167 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 50 0 0 {name=l168 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2100 20 0 0 {name=U4_5 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -10 0 0 {name=l169 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 50 0 0 {name=l170 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2250 20 0 0 {name=UD13 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -10 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 50 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 180 0 0 {name=UD14 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 150 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 210 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 180 0 0 {name=U5_8 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 150 0 0 {name=l175 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 210 0 0 {name=l176 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1200 180 0 0 {name=U3_2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l177 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 210 0 0 {name=l178 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1350 180 0 0 {name=U5_9 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 150 0 0 {name=l179 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 210 0 0 {name=l180 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1500 180 0 0 {name=U4_6 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 150 0 0 {name=l181 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 210 0 0 {name=l182 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1650 180 0 0 {name=U4_7 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 150 0 0 {name=l183 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 210 0 0 {name=l184 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1800 180 0 0 {name=U5_10 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 150 0 0 {name=l185 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 210 0 0 {name=l186 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1950 180 0 0 {name=U3_3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 150 0 0 {name=l187 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 210 0 0 {name=l188 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 2100 180 0 0 {name=U5_11 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 150 0 0 {name=l189 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 210 0 0 {name=l190 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2250 180 0 0 {name=UD15 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 150 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 210 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 340 0 0 {name=UD16 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 310 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 370 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 340 0 0 {name=U5_12 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 310 0 0 {name=l195 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 370 0 0 {name=l196 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1200 340 0 0 {name=U5_13 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 310 0 0 {name=l197 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 370 0 0 {name=l198 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1350 340 0 0 {name=U2_0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 310 0 0 {name=l199 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 370 0 0 {name=l200 sig_type=std_logic lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1500 340 0 0 {name=U1_0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 310 0 0 {name=l201 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 370 0 0 {name=l202 sig_type=std_logic lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 1650 340 0 0 {name=U0_0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 310 0 0 {name=l203 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 370 0 0 {name=l204 sig_type=std_logic lab=bp0}
C {sg13g2_pr/cap_cmim.sym} 1800 340 0 0 {name=U2_1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 310 0 0 {name=l205 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 370 0 0 {name=l206 sig_type=std_logic lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1950 340 0 0 {name=U5_14 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 310 0 0 {name=l207 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 370 0 0 {name=l208 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2100 340 0 0 {name=U5_15 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 310 0 0 {name=l209 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 370 0 0 {name=l210 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2250 340 0 0 {name=UD17 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 310 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 370 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=UD18 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 530 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 500 0 0 {name=U5_16 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 470 0 0 {name=l215 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 530 0 0 {name=l216 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=U5_17 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l217 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 530 0 0 {name=l218 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1350 500 0 0 {name=U2_2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 470 0 0 {name=l219 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 530 0 0 {name=l220 sig_type=std_logic lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=UP model=cap_cmim w=2.19e-6 l=2.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l221 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 530 0 0 {name=l222 sig_type=std_logic lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 1650 500 0 0 {name=U1_1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 470 0 0 {name=l223 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 530 0 0 {name=l224 sig_type=std_logic lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=U2_3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l225 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 530 0 0 {name=l226 sig_type=std_logic lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1950 500 0 0 {name=U5_18 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 470 0 0 {name=l227 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 530 0 0 {name=l228 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=U5_19 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l229 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 530 0 0 {name=l230 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2250 500 0 0 {name=UD19 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 470 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 530 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=UD20 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 690 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 660 0 0 {name=U5_20 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 630 0 0 {name=l235 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 690 0 0 {name=l236 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1200 660 0 0 {name=U3_4 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l237 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 690 0 0 {name=l238 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1350 660 0 0 {name=U5_21 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 630 0 0 {name=l239 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 690 0 0 {name=l240 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1500 660 0 0 {name=U4_8 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l241 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 690 0 0 {name=l242 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1650 660 0 0 {name=U4_9 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 630 0 0 {name=l243 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 690 0 0 {name=l244 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=U5_22 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 0 {name=l245 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 690 0 0 {name=l246 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1950 660 0 0 {name=U3_5 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 630 0 0 {name=l247 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 690 0 0 {name=l248 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 2100 660 0 0 {name=U5_23 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 630 0 0 {name=l249 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 690 0 0 {name=l250 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2250 660 0 0 {name=UD21 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 630 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 690 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 820 0 0 {name=UD22 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 790 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 850 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 820 0 0 {name=U4_10 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 790 0 0 {name=l255 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 850 0 0 {name=l256 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1200 820 0 0 {name=U5_24 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 790 0 0 {name=l257 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 850 0 0 {name=l258 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1350 820 0 0 {name=U3_6 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 790 0 0 {name=l259 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 850 0 0 {name=l260 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1500 820 0 0 {name=U5_25 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 790 0 0 {name=l261 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 850 0 0 {name=l262 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1650 820 0 0 {name=U5_26 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 790 0 0 {name=l263 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 850 0 0 {name=l264 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1800 820 0 0 {name=U3_7 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 790 0 0 {name=l265 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 850 0 0 {name=l266 sig_type=std_logic lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1950 820 0 0 {name=U5_27 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 790 0 0 {name=l267 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 850 0 0 {name=l268 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2100 820 0 0 {name=U4_11 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 790 0 0 {name=l269 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 850 0 0 {name=l270 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2250 820 0 0 {name=UD23 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 790 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 850 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 980 0 0 {name=UD24 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 950 0 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1010 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 980 0 0 {name=U5_28 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 950 0 0 {name=l275 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 1010 0 0 {name=l276 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1200 980 0 0 {name=U4_12 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 950 0 0 {name=l277 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1010 0 0 {name=l278 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1350 980 0 0 {name=U5_29 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 950 0 0 {name=l279 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 1010 0 0 {name=l280 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1500 980 0 0 {name=U4_13 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 950 0 0 {name=l281 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 1010 0 0 {name=l282 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1650 980 0 0 {name=U4_14 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 950 0 0 {name=l283 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 1010 0 0 {name=l284 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1800 980 0 0 {name=U5_30 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 950 0 0 {name=l285 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 1010 0 0 {name=l286 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1950 980 0 0 {name=U4_15 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 950 0 0 {name=l287 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 1010 0 0 {name=l288 sig_type=std_logic lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2100 980 0 0 {name=U5_31 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 950 0 0 {name=l289 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 1010 0 0 {name=l290 sig_type=std_logic lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2250 980 0 0 {name=UD25 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 950 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 1010 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1140 0 0 {name=UD26 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1110 0 0 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1170 0 0 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1140 0 0 {name=UD27 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1110 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1170 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1140 0 0 {name=UD28 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1110 0 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1170 0 0 {name=l298 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1140 0 0 {name=UD29 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1110 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 1170 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1140 0 0 {name=UD30 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1110 0 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1170 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1140 0 0 {name=UD31 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1110 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1170 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1140 0 0 {name=UD32 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1110 0 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1170 0 0 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 1140 0 0 {name=UD33 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1110 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 1170 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1140 0 0 {name=UD34 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1110 0 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1170 0 0 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 1140 0 0 {name=UD35 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 1110 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 1170 0 0 {name=l312 sig_type=std_logic lab=vss}
