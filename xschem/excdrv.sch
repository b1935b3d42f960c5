v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
excdrv.sch : sensor excitation driver, rail to rail
============================================================} -400 -900 0 0 0.2 0.2 {}
C {iopin.sym} -350 -700 0 0 {name=p1 lab=vref}
C {iopin.sym} -350 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -350 -620 0 0 {name=p3 lab=in}
C {opin.sym} -350 -580 0 0 {name=p4 lab=exc}
T {input buffer} -100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -670 2 0 {name=l2 sig_type=std_logic lab=x1}
C {lab_pin.sym} -80 -730 2 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 -700 2 0 {name=l4 sig_type=std_logic lab=vref}
T {small: about 2 fF on the logic buffer} -10 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -600 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -630 2 0 {name=l6 sig_type=std_logic lab=x1}
C {lab_pin.sym} -80 -570 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -600 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -450 0 0 {name=l9 sig_type=std_logic lab=x1}
C {lab_pin.sym} -80 -420 2 0 {name=l10 sig_type=std_logic lab=x2}
C {lab_pin.sym} -80 -480 2 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 -450 2 0 {name=l12 sig_type=std_logic lab=vref}
T {fan-out four} -10 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -350 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -350 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} -80 -380 2 0 {name=l14 sig_type=std_logic lab=x2}
C {lab_pin.sym} -80 -320 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -350 2 0 {name=l16 sig_type=std_logic lab=vss}
T {split predriver, break before make} 500 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MP3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l17 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 -670 2 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -730 2 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -700 2 0 {name=l20 sig_type=std_logic lab=vref}
T {strong: output PMOS turns off fast} 590 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -600 0 0 {name=l21 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 -630 2 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -570 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -600 2 0 {name=l24 sig_type=std_logic lab=vss}
T {weak, long: output PMOS turns on late and slowly, supply peak about 5 mA} 590 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=MP4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 -420 2 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 -480 2 0 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -450 2 0 {name=l28 sig_type=std_logic lab=vref}
T {weak, long: output NMOS turns on late and slowly} 590 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -350 0 0 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 -380 2 0 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 -320 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -350 2 0 {name=l32 sig_type=std_logic lab=vss}
T {strong: output NMOS turns off fast} 590 -360 0 0 0.2 0.2 {}
T {output stage} 1100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=MPO l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 0 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 -670 2 0 {name=l34 sig_type=std_logic lab=exc}
C {lab_pin.sym} 1120 -730 2 0 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 -700 2 0 {name=l36 sig_type=std_logic lab=vref}
T {30-50 Ohm: adds about 5 ns to the R_s settling} 1190 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -550 0 0 {name=MNO l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -550 0 0 {name=l37 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1120 -580 2 0 {name=l38 sig_type=std_logic lab=exc}
C {lab_pin.sym} 1120 -520 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -550 2 0 {name=l40 sig_type=std_logic lab=vss}
T {wire loads} 1100 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -350 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 -380 2 0 {name=l41 sig_type=std_logic lab=exc}
C {lab_pin.sym} 1100 -320 2 0 {name=l42 sig_type=std_logic lab=vss}
T {output run to the pad} 1190 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -350 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -380 2 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 -320 2 0 {name=l44 sig_type=std_logic lab=vss}
T {gate run along the output devices} 1490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -350 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -380 2 0 {name=l45 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1700 -320 2 0 {name=l46 sig_type=std_logic lab=vss}
