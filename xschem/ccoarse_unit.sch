v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccoarse_unit: 62 MIM units on one driven plate} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=vref}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -320 0 0 {name=p3 lab=top}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=in}
T {driver: input high puts bp at vref} -420 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -70 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -70 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 -40 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -380 -100 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 -70 0 0 {name=l4 sig_type=std_logic lab=vref}
T {drives 6 fF of MP2/MN2} -340 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 70 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 70 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 40 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -380 100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 70 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives 6 fF of MP2/MN2} -340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -70 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -70 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -60 -40 0 0 {name=l10 sig_type=std_logic lab=bp}
C {lab_pin.sym} -60 -100 0 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} -60 -70 0 0 {name=l12 sig_type=std_logic lab=vref}
T {1.1 pF at wcs, tau 1 ns at slow} -20 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 70 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 70 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} -60 40 0 0 {name=l14 sig_type=std_logic lab=bp}
C {lab_pin.sym} -60 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 70 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pull-down, 0.8 kOhm at slow} -20 60 0 0 0.15 0.15 {}
T {unit 3.22 x 3.22 um, the fine array's unit (3.215 um centred falls off the 5 nm grid): 15.55 fF area + 0.52 fF edge at typ} 900 -540 0 0 0.2 0.2 {}
T {10 x 10 grid as in cdac_fine: 62 units; 38 dummies XUD0..37 around them and at the two left corners of the core, both plates on vss, so no dummy loads V_X} 900 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=U0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 -270 0 0 {name=l18 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 -300 0 0 {name=U1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -330 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 -270 0 0 {name=l20 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=U2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 -270 0 0 {name=l22 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 -300 0 0 {name=U3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -330 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 -270 0 0 {name=l24 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=U4 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l25 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 -270 0 0 {name=l26 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 -300 0 0 {name=U5 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -330 0 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 -270 0 0 {name=l28 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=U6 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 -270 0 0 {name=l30 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 -300 0 0 {name=U7 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -330 0 0 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 -270 0 0 {name=l32 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 -140 0 0 {name=U8 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -170 0 0 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 -110 0 0 {name=l34 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 -140 0 0 {name=U9 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -170 0 0 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 -110 0 0 {name=l36 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 -140 0 0 {name=U10 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -170 0 0 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 -110 0 0 {name=l38 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 -140 0 0 {name=U11 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -170 0 0 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 -110 0 0 {name=l40 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 -140 0 0 {name=U12 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 -110 0 0 {name=l42 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 -140 0 0 {name=U13 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -170 0 0 {name=l43 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 -110 0 0 {name=l44 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 -140 0 0 {name=U14 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -170 0 0 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 -110 0 0 {name=l46 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 -140 0 0 {name=U15 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -170 0 0 {name=l47 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 -110 0 0 {name=l48 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 20 0 0 {name=U16 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -10 0 0 {name=l49 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 50 0 0 {name=l50 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 20 0 0 {name=U17 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -10 0 0 {name=l51 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 50 0 0 {name=l52 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 20 0 0 {name=U18 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -10 0 0 {name=l53 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 50 0 0 {name=l54 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 20 0 0 {name=U19 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -10 0 0 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 50 0 0 {name=l56 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 20 0 0 {name=U20 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -10 0 0 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 50 0 0 {name=l58 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 20 0 0 {name=U21 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -10 0 0 {name=l59 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 50 0 0 {name=l60 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 20 0 0 {name=U22 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -10 0 0 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 50 0 0 {name=l62 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 20 0 0 {name=U23 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -10 0 0 {name=l63 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 50 0 0 {name=l64 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 180 0 0 {name=U24 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 150 0 0 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 210 0 0 {name=l66 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 180 0 0 {name=U25 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 150 0 0 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 210 0 0 {name=l68 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 180 0 0 {name=U26 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l69 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 210 0 0 {name=l70 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 180 0 0 {name=U27 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 150 0 0 {name=l71 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 210 0 0 {name=l72 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 180 0 0 {name=U28 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 150 0 0 {name=l73 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 210 0 0 {name=l74 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 180 0 0 {name=U29 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 150 0 0 {name=l75 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 210 0 0 {name=l76 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 180 0 0 {name=U30 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 150 0 0 {name=l77 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 210 0 0 {name=l78 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 180 0 0 {name=U31 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 150 0 0 {name=l79 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 210 0 0 {name=l80 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 340 0 0 {name=U32 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 310 0 0 {name=l81 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 370 0 0 {name=l82 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 340 0 0 {name=U33 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 310 0 0 {name=l83 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 370 0 0 {name=l84 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 340 0 0 {name=U34 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 310 0 0 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 370 0 0 {name=l86 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 340 0 0 {name=U35 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 310 0 0 {name=l87 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 370 0 0 {name=l88 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 340 0 0 {name=U36 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 310 0 0 {name=l89 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 370 0 0 {name=l90 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 340 0 0 {name=U37 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 310 0 0 {name=l91 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 370 0 0 {name=l92 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 340 0 0 {name=U38 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 310 0 0 {name=l93 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 370 0 0 {name=l94 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 340 0 0 {name=U39 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 310 0 0 {name=l95 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 370 0 0 {name=l96 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=U40 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 530 0 0 {name=l98 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 500 0 0 {name=U41 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 470 0 0 {name=l99 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 530 0 0 {name=l100 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=U42 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l101 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 530 0 0 {name=l102 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 500 0 0 {name=U43 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 470 0 0 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 530 0 0 {name=l104 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=U44 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l105 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 530 0 0 {name=l106 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 500 0 0 {name=U45 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 470 0 0 {name=l107 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 530 0 0 {name=l108 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=U46 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l109 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 530 0 0 {name=l110 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 500 0 0 {name=U47 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 470 0 0 {name=l111 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 530 0 0 {name=l112 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=U48 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 690 0 0 {name=l114 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 660 0 0 {name=U49 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 630 0 0 {name=l115 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 690 0 0 {name=l116 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 660 0 0 {name=U50 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l117 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 690 0 0 {name=l118 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 660 0 0 {name=U51 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 630 0 0 {name=l119 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 690 0 0 {name=l120 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 660 0 0 {name=U52 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l121 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 690 0 0 {name=l122 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 660 0 0 {name=U53 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 630 0 0 {name=l123 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 690 0 0 {name=l124 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=U54 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 0 {name=l125 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 690 0 0 {name=l126 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1950 660 0 0 {name=U55 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 630 0 0 {name=l127 sig_type=std_logic lab=top}
C {lab_pin.sym} 1950 690 0 0 {name=l128 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 820 0 0 {name=U56 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 790 0 0 {name=l129 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 850 0 0 {name=l130 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1050 820 0 0 {name=U57 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 790 0 0 {name=l131 sig_type=std_logic lab=top}
C {lab_pin.sym} 1050 850 0 0 {name=l132 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 820 0 0 {name=U58 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 790 0 0 {name=l133 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 850 0 0 {name=l134 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1350 820 0 0 {name=U59 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 790 0 0 {name=l135 sig_type=std_logic lab=top}
C {lab_pin.sym} 1350 850 0 0 {name=l136 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1500 820 0 0 {name=U60 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 790 0 0 {name=l137 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 850 0 0 {name=l138 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1650 820 0 0 {name=U61 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 790 0 0 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 1650 850 0 0 {name=l140 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=UD0 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1030 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1000 0 0 {name=UD1 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 970 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1030 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=UD2 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1030 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1000 0 0 {name=UD3 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 970 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 1030 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=UD4 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1030 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1000 0 0 {name=UD5 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 970 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1030 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=UD6 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1030 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 1000 0 0 {name=UD7 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 970 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 1030 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=UD8 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1030 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 1000 0 0 {name=UD9 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 970 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 1030 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1160 0 0 {name=UD10 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1130 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1190 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1160 0 0 {name=UD11 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1130 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1190 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1160 0 0 {name=UD12 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1130 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1190 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1160 0 0 {name=UD13 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1130 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 1190 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1160 0 0 {name=UD14 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1130 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1190 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1160 0 0 {name=UD15 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1130 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1190 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1160 0 0 {name=UD16 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1130 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1190 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 1160 0 0 {name=UD17 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1130 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 1190 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1160 0 0 {name=UD18 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1190 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 1160 0 0 {name=UD19 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 1130 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 1190 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=UD20 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1290 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1350 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1320 0 0 {name=UD21 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1290 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1350 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1320 0 0 {name=UD22 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1350 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1320 0 0 {name=UD23 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1290 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 1350 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1320 0 0 {name=UD24 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1290 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1350 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1320 0 0 {name=UD25 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1290 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1350 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1320 0 0 {name=UD26 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1290 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1350 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 1320 0 0 {name=UD27 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1290 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 1350 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1320 0 0 {name=UD28 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1290 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1350 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 1320 0 0 {name=UD29 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 1290 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 1350 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1480 0 0 {name=UD30 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1450 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1510 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1480 0 0 {name=UD31 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1450 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1510 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1480 0 0 {name=UD32 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1450 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1510 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1480 0 0 {name=UD33 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1450 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 1510 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1480 0 0 {name=UD34 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1450 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1510 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1480 0 0 {name=UD35 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1450 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1510 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1480 0 0 {name=UD36 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1450 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1510 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1950 1480 0 0 {name=UD37 model=cap_cmim w=3.22e-6 l=3.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 1450 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 1510 0 0 {name=l220 sig_type=std_logic lab=vss}
