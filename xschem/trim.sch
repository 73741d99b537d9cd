v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
trim.sch    Signed 5-bit arm trim of both stages
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {------------------------------------------------------------
Unit current
------------------------------------------------------------} -400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Msrc w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {0.4 x the bias diode, about 110 uA
from the reference. Off in power-down
with mirror_gate at vcc} 40 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mdiode w=36u l=1u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {3 uA/um, the leg density, near weak
inversion so Vgs moves little when
the leg current follows the resistors} 440 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=Rdiode w=0.5u l=178u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {2.5 kohm rsil against rhigh in the legs.
The leg current follows rsil / rhigh,
0.68 at -40 C and 1.64 at 125 C, which
is how the line sensitivity of an arm
moves against its area mismatch} 840 -158 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Legs of the driver
------------------------------------------------------------} -400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mdrv0 w=3u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=drv_leg0}
C {lab_pin.sym} 20 330 0 0 {name=l12 sig_type=std_logic lab=drv_source0}
C {lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 300 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=Rdrv0 w=1u l=14u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l15 sig_type=std_logic lab=drv_source0}
C {lab_pin.sym} 400 330 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mbit_drv0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 sig_type=std_logic lab=drv_sum}
C {lab_pin.sym} 820 330 0 0 {name=l18 sig_type=std_logic lab=drv_leg0}
C {lab_pin.sym} 780 300 0 0 {name=l19 sig_type=std_logic lab=trim_drv0}
C {lab_pin.sym} 820 300 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {unit 19 kohm, 2% of a driver arm} 440 230 0 0 0.2 0.2 {}
T {bit switch} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mdrv1 w=6u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l21 sig_type=std_logic lab=drv_leg1}
C {lab_pin.sym} 1220 330 0 0 {name=l22 sig_type=std_logic lab=drv_source1}
C {lab_pin.sym} 1180 300 0 0 {name=l23 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1220 300 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=Rdrv1 w=2u l=14u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=drv_source1}
C {lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Mbit_drv1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l27 sig_type=std_logic lab=drv_sum}
C {lab_pin.sym} 2020 330 0 0 {name=l28 sig_type=std_logic lab=drv_leg1}
C {lab_pin.sym} 1980 300 0 0 {name=l29 sig_type=std_logic lab=trim_drv1}
C {lab_pin.sym} 2020 300 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=Mdrv2 w=12u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l31 sig_type=std_logic lab=drv_leg2}
C {lab_pin.sym} 2420 330 0 0 {name=l32 sig_type=std_logic lab=drv_source2}
C {lab_pin.sym} 2380 300 0 0 {name=l33 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2420 300 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2800 300 0 0 {name=Rdrv2 w=4u l=14u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l35 sig_type=std_logic lab=drv_source2}
C {lab_pin.sym} 2800 330 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=Mbit_drv2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l37 sig_type=std_logic lab=drv_sum}
C {lab_pin.sym} 3220 330 0 0 {name=l38 sig_type=std_logic lab=drv_leg2}
C {lab_pin.sym} 3180 300 0 0 {name=l39 sig_type=std_logic lab=trim_drv2}
C {lab_pin.sym} 3220 300 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=Mdrv3 w=24u l=1u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l41 sig_type=std_logic lab=drv_leg3}
C {lab_pin.sym} 3620 330 0 0 {name=l42 sig_type=std_logic lab=drv_source3}
C {lab_pin.sym} 3580 300 0 0 {name=l43 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3620 300 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 4000 300 0 0 {name=Rdrv3 w=8u l=14u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 270 0 0 {name=l45 sig_type=std_logic lab=drv_source3}
C {lab_pin.sym} 4000 330 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=Mbit_drv3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l47 sig_type=std_logic lab=drv_sum}
C {lab_pin.sym} 4420 330 0 0 {name=l48 sig_type=std_logic lab=drv_leg3}
C {lab_pin.sym} 4380 300 0 0 {name=l49 sig_type=std_logic lab=trim_drv3}
C {lab_pin.sym} 4420 300 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Msign_drv_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 20 630 0 0 {name=l52 sig_type=std_logic lab=drv_sum}
C {lab_pin.sym} -20 600 0 0 {name=l53 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 20 600 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {sign 0 sinks from the p line} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Msign_drv_n w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 420 630 0 0 {name=l56 sig_type=std_logic lab=drv_sum}
C {lab_pin.sym} 380 600 0 0 {name=l57 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 420 600 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Minv_drv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 820 570 0 0 {name=l60 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 780 600 0 0 {name=l61 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 820 600 0 0 {name=l62 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Minv_drv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l63 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 1220 630 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 600 0 0 {name=l65 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 1220 600 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Legs of the PA
------------------------------------------------------------} -400 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mpa0 w=3u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l67 sig_type=std_logic lab=pa_leg0}
C {lab_pin.sym} 20 930 0 0 {name=l68 sig_type=std_logic lab=pa_source0}
C {lab_pin.sym} -20 900 0 0 {name=l69 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 900 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=Rpa0 w=1u l=17.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l71 sig_type=std_logic lab=pa_source0}
C {lab_pin.sym} 400 930 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mbit_pa0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l73 sig_type=std_logic lab=pa_sum}
C {lab_pin.sym} 820 930 0 0 {name=l74 sig_type=std_logic lab=pa_leg0}
C {lab_pin.sym} 780 900 0 0 {name=l75 sig_type=std_logic lab=trim_pa0}
C {lab_pin.sym} 820 900 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {unit 24 kohm, 1.5% of a PA arm} 440 830 0 0 0.2 0.2 {}
T {bit switch} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mpa1 w=6u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l77 sig_type=std_logic lab=pa_leg1}
C {lab_pin.sym} 1220 930 0 0 {name=l78 sig_type=std_logic lab=pa_source1}
C {lab_pin.sym} 1180 900 0 0 {name=l79 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1220 900 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 1600 900 0 0 {name=Rpa1 w=2u l=17.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l81 sig_type=std_logic lab=pa_source1}
C {lab_pin.sym} 1600 930 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Mbit_pa1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l83 sig_type=std_logic lab=pa_sum}
C {lab_pin.sym} 2020 930 0 0 {name=l84 sig_type=std_logic lab=pa_leg1}
C {lab_pin.sym} 1980 900 0 0 {name=l85 sig_type=std_logic lab=trim_pa1}
C {lab_pin.sym} 2020 900 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=Mpa2 w=12u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l87 sig_type=std_logic lab=pa_leg2}
C {lab_pin.sym} 2420 930 0 0 {name=l88 sig_type=std_logic lab=pa_source2}
C {lab_pin.sym} 2380 900 0 0 {name=l89 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2420 900 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2800 900 0 0 {name=Rpa2 w=4u l=17.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l91 sig_type=std_logic lab=pa_source2}
C {lab_pin.sym} 2800 930 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=Mbit_pa2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l93 sig_type=std_logic lab=pa_sum}
C {lab_pin.sym} 3220 930 0 0 {name=l94 sig_type=std_logic lab=pa_leg2}
C {lab_pin.sym} 3180 900 0 0 {name=l95 sig_type=std_logic lab=trim_pa2}
C {lab_pin.sym} 3220 900 0 0 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=Mpa3 w=24u l=1u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l97 sig_type=std_logic lab=pa_leg3}
C {lab_pin.sym} 3620 930 0 0 {name=l98 sig_type=std_logic lab=pa_source3}
C {lab_pin.sym} 3580 900 0 0 {name=l99 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3620 900 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 4000 900 0 0 {name=Rpa3 w=8u l=17.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 870 0 0 {name=l101 sig_type=std_logic lab=pa_source3}
C {lab_pin.sym} 4000 930 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 900 0 0 {name=Mbit_pa3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 870 0 0 {name=l103 sig_type=std_logic lab=pa_sum}
C {lab_pin.sym} 4420 930 0 0 {name=l104 sig_type=std_logic lab=pa_leg3}
C {lab_pin.sym} 4380 900 0 0 {name=l105 sig_type=std_logic lab=trim_pa3}
C {lab_pin.sym} 4420 900 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Msign_pa_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l107 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 20 1230 0 0 {name=l108 sig_type=std_logic lab=pa_sum}
C {lab_pin.sym} -20 1200 0 0 {name=l109 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 20 1200 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {sign 0 sinks from the p line} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Msign_pa_n w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l111 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 420 1230 0 0 {name=l112 sig_type=std_logic lab=pa_sum}
C {lab_pin.sym} 380 1200 0 0 {name=l113 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 420 1200 0 0 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Minv_pa_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l115 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 820 1170 0 0 {name=l116 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 780 1200 0 0 {name=l117 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 820 1200 0 0 {name=l118 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Minv_pa_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l119 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l120 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 1220 1200 0 0 {name=l122 sig_type=std_logic lab=gnd}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=trim_drv0}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=trim_drv1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=trim_drv2}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=trim_drv3}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=trim_drv4}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=trim_pa0}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=trim_pa1}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=trim_pa2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=trim_pa3}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=trim_pa4}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vb_drv_p}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vb_drv_n}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=vb_pa_p}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=vb_pa_n}
C {ipin.sym} -400 20 0 0 {name=p15 lab=mirror_gate}
C {iopin.sym} -400 50 0 0 {name=p16 lab=vcc}
C {iopin.sym} -400 80 0 0 {name=p17 lab=vddl}
C {iopin.sym} -400 110 0 0 {name=p18 lab=gnd}
