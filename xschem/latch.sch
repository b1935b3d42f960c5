v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
latch.sch : StrongARM comparator with NAND SR output
============================================================} -400 -900 0 0 0.2 0.2 {}
C {iopin.sym} -350 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -350 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -350 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} -350 -580 0 0 {name=p4 lab=inp}
C {ipin.sym} -350 -540 0 0 {name=p5 lab=inn}
C {opin.sym} -350 -500 0 0 {name=p6 lab=cmp}
T {clock} -100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -670 2 0 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 -730 2 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -700 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {drives tail and four resets, about 25 fF} -10 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -600 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -630 2 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 -570 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -600 2 0 {name=l8 sig_type=std_logic lab=vss}
T {StrongARM, PMOS input} 400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MPT l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 -670 2 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -730 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -700 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {wide: small drop, the pair keeps its Vsg} 490 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -550 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -520 2 0 {name=l14 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 -580 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -550 2 0 {name=l16 sig_type=std_logic lab=vdda}
T {PMOS pair: low common mode is the hard case for NMOS at ss, -40 C} 390 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -550 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 -520 2 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 -580 2 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -550 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l21 sig_type=std_logic lab=outb}
C {lab_pin.sym} 320 -370 2 0 {name=l22 sig_type=std_logic lab=outa}
C {lab_pin.sym} 320 -430 2 0 {name=l23 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 -400 2 0 {name=l24 sig_type=std_logic lab=vdda}
T {small: less load on p, q} 390 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l25 sig_type=std_logic lab=outa}
C {lab_pin.sym} 720 -370 2 0 {name=l26 sig_type=std_logic lab=outb}
C {lab_pin.sym} 720 -430 2 0 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 -400 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l29 sig_type=std_logic lab=outb}
C {lab_pin.sym} 320 -280 2 0 {name=l30 sig_type=std_logic lab=outa}
C {lab_pin.sym} 320 -220 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -250 2 0 {name=l32 sig_type=std_logic lab=vss}
T {regeneration} 390 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -250 0 0 {name=l33 sig_type=std_logic lab=outa}
C {lab_pin.sym} 720 -280 2 0 {name=l34 sig_type=std_logic lab=outb}
C {lab_pin.sym} 720 -220 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -250 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MD1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -70 2 0 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -130 2 0 {name=l39 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -100 2 0 {name=l40 sig_type=std_logic lab=vdda}
T {kickback dummy: its channel charge leaves as clkb falls, against the tail step} 390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 -70 2 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 720 -130 2 0 {name=l43 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 720 -100 2 0 {name=l44 sig_type=std_logic lab=vdda}
T {resets, clk low} 1100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 0 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1120 -730 2 0 {name=l46 sig_type=std_logic lab=p}
C {lab_pin.sym} 1120 -670 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -700 2 0 {name=l48 sig_type=std_logic lab=vss}
T {small, nodes fully cleared in 500 ns} 1190 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -580 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -580 0 0 {name=l49 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1120 -610 2 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 -550 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -580 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -460 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -460 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1120 -490 2 0 {name=l54 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1120 -430 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -460 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -340 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1120 -370 2 0 {name=l58 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1120 -310 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -340 2 0 {name=l60 sig_type=std_logic lab=vss}
T {output inverters} 1600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MPA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -700 0 0 {name=l61 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -670 2 0 {name=l62 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1620 -730 2 0 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -700 2 0 {name=l64 sig_type=std_logic lab=vdda}
T {strong PMOS: trip above mid-rail, both idle high} 1690 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l65 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -630 2 0 {name=l66 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1620 -570 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -600 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=MPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 0 {name=l69 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1620 -420 2 0 {name=l70 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 -480 2 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -450 2 0 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 0 {name=l73 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1620 -380 2 0 {name=l74 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 -320 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -350 2 0 {name=l76 sig_type=std_logic lab=vss}
T {NAND SR latch} 2100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l77 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2120 -670 2 0 {name=l78 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2120 -730 2 0 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -700 2 0 {name=l80 sig_type=std_logic lab=vdda}
T {minimum, drives one 5 fF inverter} 2190 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -600 0 0 {name=l81 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2120 -570 2 0 {name=l82 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2120 -630 2 0 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -600 2 0 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -500 0 0 {name=l85 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2120 -530 2 0 {name=l86 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2120 -470 2 0 {name=l87 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 2120 -500 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l89 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2120 -430 2 0 {name=l90 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 2120 -370 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -400 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -250 0 0 {name=l93 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2120 -220 2 0 {name=l94 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2120 -280 2 0 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -250 2 0 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l97 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2120 -120 2 0 {name=l98 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2120 -180 2 0 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -150 2 0 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -50 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -50 0 0 {name=l101 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2120 -80 2 0 {name=l102 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2120 -20 2 0 {name=l103 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 2120 -50 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 50 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 50 0 0 {name=l105 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2120 20 2 0 {name=l106 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 2120 80 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 50 2 0 {name=l108 sig_type=std_logic lab=vss}
