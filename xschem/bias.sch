v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    Reference, arm bias lines and cascode lines} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rref w=1u l=7.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ref_gate}
T {2 kohm: cascode gate 0.2 V above the diode} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=Mrefc w=160u l=0.5u ng=16 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l3 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 380 30 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {pin 1.04 V typ, 1.13 V at ss -40 C} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=Mref w=40u l=1u ng=4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {100 uA reference diode} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=Mpfeedc w=160u l=0.5u ng=16 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=pfeed_mid}
C {lab_pin.sym} 1100 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Mpfeed w=40u l=1u ng=4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1460 -30 0 1 {name=l15 sig_type=std_logic lab=pfeed_mid}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1460 30 0 1 {name=l17 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 1460 0 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {1:1 into the PMOS diode} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mpdio w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=mirror_top}
C {lab_pin.sym} 20 300 0 1 {name=l22 sig_type=std_logic lab=vcc}
T {PMOS unit, 100 uA} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 300 0 0 {name=Mpdioc w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 270 0 1 {name=l23 sig_type=std_logic lab=mirror_top}
C {lab_pin.sym} 340 300 0 0 {name=l24 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 330 0 1 {name=l25 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 380 300 0 1 {name=l26 sig_type=std_logic lab=mirror_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=Mcbias w=8u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 270 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 300 0 0 {name=l28 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 740 330 0 1 {name=l29 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 740 300 0 1 {name=l30 sig_type=std_logic lab=vcc}
T {cascode gate 0.37 V under mirror_gate, own leg keeps gate current off the diode} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=Mcfeedc w=80u l=0.5u ng=8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1100 270 0 1 {name=l31 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 1060 300 0 0 {name=l32 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 330 0 1 {name=l33 sig_type=std_logic lab=cfeed_mid}
C {lab_pin.sym} 1100 300 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 300 0 0 {name=Mcfeed w=20u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1460 270 0 1 {name=l35 sig_type=std_logic lab=cfeed_mid}
C {lab_pin.sym} 1420 300 0 0 {name=l36 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1460 330 0 1 {name=l37 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 1460 300 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {50 uA} 1480 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=Cmirror w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1800 330 0 0 {name=l40 sig_type=std_logic lab=mirror_gate}
T {1 pF: gate follows the rail at 1 MHz} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Msrc_drv_p w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=src_drv_p}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {2.5 units, 250 uA} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=Msrcc_drv_p w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 570 0 1 {name=l45 sig_type=std_logic lab=src_drv_p}
C {lab_pin.sym} 340 600 0 0 {name=l46 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 630 0 1 {name=l47 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 380 600 0 1 {name=l48 sig_type=std_logic lab=src_drv_p}
T {cascode, own well to avoid body effect} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Qref_drv_p Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l49 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 700 600 0 0 {name=l50 sig_type=std_logic lab=base_drv_p}
C {lab_pin.sym} 740 630 0 1 {name=l51 sig_type=std_logic lab=emit_drv_p}
C {lab_pin.sym} 740 600 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {Nx=1 at 250 uA, a quarter of the arm density} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1080 600 0 0 {name=Remit_drv_p w=2u l=86u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 0 0 {name=l53 sig_type=std_logic lab=emit_drv_p}
C {lab_pin.sym} 1080 630 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {300 ohm: sets the 64:1 and 24:1 ratios, rsil tracks Vt} 1120 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=Rbase_drv_p w=0.5u l=131u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 570 0 0 {name=l55 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 1440 630 0 0 {name=l56 sig_type=std_logic lab=base_drv_p}
T {(R_B 2.71k + 100) x 24, follows the driver R_B} 1480 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Qhelp_drv_p Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 600 0 0 {name=l58 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 1820 630 0 1 {name=l59 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 1820 600 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {beta helper} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 600 0 0 {name=Rfilt_drv_p w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 570 0 0 {name=l61 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 2160 630 0 0 {name=l62 sig_type=std_logic lab=vb_drv_p}
T {100 ohm, also the trim drop} 2200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 600 0 0 {name=Cfilt_drv_p w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2520 570 0 0 {name=l63 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 2520 630 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {2 pF, 0.2 ns with Rfilt} 2560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Msrc_drv_n w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 930 0 1 {name=l67 sig_type=std_logic lab=src_drv_n}
C {lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 900 0 0 {name=Msrcc_drv_n w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 870 0 1 {name=l69 sig_type=std_logic lab=src_drv_n}
C {lab_pin.sym} 340 900 0 0 {name=l70 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 930 0 1 {name=l71 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 380 900 0 1 {name=l72 sig_type=std_logic lab=src_drv_n}
C {sg13g2_pr/npn13G2.sym} 720 900 0 0 {name=Qref_drv_n Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l73 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 700 900 0 0 {name=l74 sig_type=std_logic lab=base_drv_n}
C {lab_pin.sym} 740 930 0 1 {name=l75 sig_type=std_logic lab=emit_drv_n}
C {lab_pin.sym} 740 900 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1080 900 0 0 {name=Remit_drv_n w=2u l=86u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 870 0 0 {name=l77 sig_type=std_logic lab=emit_drv_n}
C {lab_pin.sym} 1080 930 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1440 900 0 0 {name=Rbase_drv_n w=0.5u l=131u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 870 0 0 {name=l79 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 1440 930 0 0 {name=l80 sig_type=std_logic lab=base_drv_n}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=Qhelp_drv_n Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 900 0 0 {name=l82 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 1820 930 0 1 {name=l83 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 1820 900 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2160 900 0 0 {name=Rfilt_drv_n w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 870 0 0 {name=l85 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 2160 930 0 0 {name=l86 sig_type=std_logic lab=vb_drv_n}
C {sg13g2_pr/cap_cmim.sym} 2520 900 0 0 {name=Cfilt_drv_n w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2520 870 0 0 {name=l87 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 2520 930 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Msrc_pa_p w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=src_pa_p}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1200 0 0 {name=Msrcc_pa_p w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 1170 0 1 {name=l93 sig_type=std_logic lab=src_pa_p}
C {lab_pin.sym} 340 1200 0 0 {name=l94 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 1230 0 1 {name=l95 sig_type=std_logic lab=follow_pa_p}
C {lab_pin.sym} 380 1200 0 1 {name=l96 sig_type=std_logic lab=src_pa_p}
C {sg13g2_pr/npn13G2.sym} 720 1200 0 0 {name=Qref_pa_p Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l97 sig_type=std_logic lab=follow_pa_p}
C {lab_pin.sym} 700 1200 0 0 {name=l98 sig_type=std_logic lab=base_pa_p}
C {lab_pin.sym} 740 1230 0 1 {name=l99 sig_type=std_logic lab=emit_pa_p}
C {lab_pin.sym} 740 1200 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1080 1200 0 0 {name=Remit_pa_p w=2u l=86u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1170 0 0 {name=l101 sig_type=std_logic lab=emit_pa_p}
C {lab_pin.sym} 1080 1230 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=Rbase_pa_p w=0.5u l=123u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1170 0 0 {name=l103 sig_type=std_logic lab=sense_pa_p}
C {lab_pin.sym} 1440 1230 0 0 {name=l104 sig_type=std_logic lab=base_pa_p}
T {(R_B 890 + 100) x 64, follows the PA R_B} 1480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1200 0 0 {name=Qhelp_pa_p Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 1200 0 0 {name=l106 sig_type=std_logic lab=follow_pa_p}
C {lab_pin.sym} 1820 1230 0 1 {name=l107 sig_type=std_logic lab=sense_pa_p}
C {lab_pin.sym} 1820 1200 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2160 1200 0 0 {name=Rfilt_pa_p w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1170 0 0 {name=l109 sig_type=std_logic lab=sense_pa_p}
C {lab_pin.sym} 2160 1230 0 0 {name=l110 sig_type=std_logic lab=vb_pa_p}
C {sg13g2_pr/cap_cmim.sym} 2520 1200 0 0 {name=Cfilt_pa_p w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2520 1170 0 0 {name=l111 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 2520 1230 0 0 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Msrc_pa_n w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1470 0 1 {name=l113 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1500 0 0 {name=l114 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 1530 0 1 {name=l115 sig_type=std_logic lab=src_pa_n}
C {lab_pin.sym} 20 1500 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1500 0 0 {name=Msrcc_pa_n w=50u l=1u ng=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 1470 0 1 {name=l117 sig_type=std_logic lab=src_pa_n}
C {lab_pin.sym} 340 1500 0 0 {name=l118 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 1530 0 1 {name=l119 sig_type=std_logic lab=follow_pa_n}
C {lab_pin.sym} 380 1500 0 1 {name=l120 sig_type=std_logic lab=src_pa_n}
C {sg13g2_pr/npn13G2.sym} 720 1500 0 0 {name=Qref_pa_n Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l121 sig_type=std_logic lab=follow_pa_n}
C {lab_pin.sym} 700 1500 0 0 {name=l122 sig_type=std_logic lab=base_pa_n}
C {lab_pin.sym} 740 1530 0 1 {name=l123 sig_type=std_logic lab=emit_pa_n}
C {lab_pin.sym} 740 1500 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1080 1500 0 0 {name=Remit_pa_n w=2u l=86u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1470 0 0 {name=l125 sig_type=std_logic lab=emit_pa_n}
C {lab_pin.sym} 1080 1530 0 0 {name=l126 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1440 1500 0 0 {name=Rbase_pa_n w=0.5u l=123u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1470 0 0 {name=l127 sig_type=std_logic lab=sense_pa_n}
C {lab_pin.sym} 1440 1530 0 0 {name=l128 sig_type=std_logic lab=base_pa_n}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=Qhelp_pa_n Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l129 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 1500 0 0 {name=l130 sig_type=std_logic lab=follow_pa_n}
C {lab_pin.sym} 1820 1530 0 1 {name=l131 sig_type=std_logic lab=sense_pa_n}
C {lab_pin.sym} 1820 1500 0 1 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2160 1500 0 0 {name=Rfilt_pa_n w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1470 0 0 {name=l133 sig_type=std_logic lab=sense_pa_n}
C {lab_pin.sym} 2160 1530 0 0 {name=l134 sig_type=std_logic lab=vb_pa_n}
C {sg13g2_pr/cap_cmim.sym} 2520 1500 0 0 {name=Cfilt_pa_n w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2520 1470 0 0 {name=l135 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 2520 1530 0 0 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mcsrc_drv w=160u l=1u ng=32 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1770 0 1 {name=l137 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1800 0 0 {name=l138 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 1830 0 1 {name=l139 sig_type=std_logic lab=csrc_drv}
C {lab_pin.sym} 20 1800 0 1 {name=l140 sig_type=std_logic lab=vcc}
T {8 units, 800 uA} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1800 0 0 {name=Mcsrcc_drv w=160u l=1u ng=32 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 1770 0 1 {name=l141 sig_type=std_logic lab=csrc_drv}
C {lab_pin.sym} 340 1800 0 0 {name=l142 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 1830 0 1 {name=l143 sig_type=std_logic lab=cfeed_drv}
C {lab_pin.sym} 380 1800 0 1 {name=l144 sig_type=std_logic lab=csrc_drv}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1800 0 0 {name=Mcsw_drv w=40u l=0.4u ng=4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 1770 0 1 {name=l145 sig_type=std_logic lab=cfeed_drv}
C {lab_pin.sym} 700 1800 0 0 {name=l146 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 740 1830 0 1 {name=l147 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 740 1800 0 1 {name=l148 sig_type=std_logic lab=vcc}
T {opens while pdcas is high} 760 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1800 0 0 {name=Qshunt_drv Nx=2 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l149 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 1060 1800 0 0 {name=l150 sig_type=std_logic lab=cbase_drv}
C {lab_pin.sym} 1100 1830 0 1 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 1800 0 1 {name=l152 sig_type=std_logic lab=gnd}
T {shunt, sinks what the CB bases return} 1120 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1440 1800 0 0 {name=Rcsil_drv w=0.5u l=350u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1770 0 0 {name=l153 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 1440 1830 0 0 {name=l154 sig_type=std_logic lab=ctap_drv}
T {4.7 kohm rsil + 4.3 kohm rppd, 0.84 V at 100 uA} 1480 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=Rcppd_drv w=0.5u l=8.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l155 sig_type=std_logic lab=ctap_drv}
C {lab_pin.sym} 1800 1830 0 0 {name=l156 sig_type=std_logic lab=cbase_drv}
C {sg13g2_pr/cap_cmim.sym} 2160 1800 0 0 {name=Cbyp_drv w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2160 1770 0 0 {name=l157 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 2160 1830 0 0 {name=l158 sig_type=std_logic lab=cbase_drv}
T {150 fF: loop phase margin} 2200 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1800 0 0 {name=Msinksw_drv w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2540 1770 0 1 {name=l159 sig_type=std_logic lab=cbase_drv}
C {lab_pin.sym} 2500 1800 0 0 {name=l160 sig_type=std_logic lab=cas_on}
C {lab_pin.sym} 2540 1830 0 1 {name=l161 sig_type=std_logic lab=cswitch_drv}
C {lab_pin.sym} 2540 1800 0 1 {name=l162 sig_type=std_logic lab=gnd}
T {cuts the pin current path in power-down} 2560 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1800 0 0 {name=Msinkc_drv w=160u l=0.5u ng=16 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2900 1770 0 1 {name=l163 sig_type=std_logic lab=cswitch_drv}
C {lab_pin.sym} 2860 1800 0 0 {name=l164 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2900 1830 0 1 {name=l165 sig_type=std_logic lab=csink_drv}
C {lab_pin.sym} 2900 1800 0 1 {name=l166 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 1800 0 0 {name=Msink_drv w=40u l=1u ng=4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3260 1770 0 1 {name=l167 sig_type=std_logic lab=csink_drv}
C {lab_pin.sym} 3220 1800 0 0 {name=l168 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3260 1830 0 1 {name=l169 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 3260 1800 0 1 {name=l170 sig_type=std_logic lab=gnd}
T {100 uA through the stack} 3280 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=Mcsrc_pa w=160u l=1u ng=32 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 2070 0 1 {name=l171 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 2100 0 0 {name=l172 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 2130 0 1 {name=l173 sig_type=std_logic lab=csrc_pa}
C {lab_pin.sym} 20 2100 0 1 {name=l174 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2100 0 0 {name=Mcsrcc_pa w=160u l=1u ng=32 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 2070 0 1 {name=l175 sig_type=std_logic lab=csrc_pa}
C {lab_pin.sym} 340 2100 0 0 {name=l176 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 380 2130 0 1 {name=l177 sig_type=std_logic lab=cfeed_pa}
C {lab_pin.sym} 380 2100 0 1 {name=l178 sig_type=std_logic lab=csrc_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2100 0 0 {name=Mcsw_pa w=40u l=0.4u ng=4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 2070 0 1 {name=l179 sig_type=std_logic lab=cfeed_pa}
C {lab_pin.sym} 700 2100 0 0 {name=l180 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 740 2130 0 1 {name=l181 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 740 2100 0 1 {name=l182 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1080 2100 0 0 {name=Qshunt_pa Nx=2 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1100 2070 0 1 {name=l183 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 1060 2100 0 0 {name=l184 sig_type=std_logic lab=cbase_pa}
C {lab_pin.sym} 1100 2130 0 1 {name=l185 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 2100 0 1 {name=l186 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1440 2100 0 0 {name=Rcsil_pa w=0.5u l=350u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2070 0 0 {name=l187 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 1440 2130 0 0 {name=l188 sig_type=std_logic lab=ctap_pa}
C {sg13g2_pr/rppd.sym} 1800 2100 0 0 {name=Rcppd_pa w=0.5u l=8.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l189 sig_type=std_logic lab=ctap_pa}
C {lab_pin.sym} 1800 2130 0 0 {name=l190 sig_type=std_logic lab=cbase_pa}
C {sg13g2_pr/cap_cmim.sym} 2160 2100 0 0 {name=Cbyp_pa w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2160 2070 0 0 {name=l191 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 2160 2130 0 0 {name=l192 sig_type=std_logic lab=cbase_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2100 0 0 {name=Msinksw_pa w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2540 2070 0 1 {name=l193 sig_type=std_logic lab=cbase_pa}
C {lab_pin.sym} 2500 2100 0 0 {name=l194 sig_type=std_logic lab=cas_on}
C {lab_pin.sym} 2540 2130 0 1 {name=l195 sig_type=std_logic lab=cswitch_pa}
C {lab_pin.sym} 2540 2100 0 1 {name=l196 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 2100 0 0 {name=Msinkc_pa w=160u l=0.5u ng=16 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2900 2070 0 1 {name=l197 sig_type=std_logic lab=cswitch_pa}
C {lab_pin.sym} 2860 2100 0 0 {name=l198 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2900 2130 0 1 {name=l199 sig_type=std_logic lab=csink_pa}
C {lab_pin.sym} 2900 2100 0 1 {name=l200 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 2100 0 0 {name=Msink_pa w=40u l=1u ng=4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 3260 2070 0 1 {name=l201 sig_type=std_logic lab=csink_pa}
C {lab_pin.sym} 3220 2100 0 0 {name=l202 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3260 2130 0 1 {name=l203 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 3260 2100 0 1 {name=l204 sig_type=std_logic lab=gnd}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=pdcas}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=cas_on}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vb_drv_p}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vb_drv_n}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vb_pa_p}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vb_pa_n}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vcas_drv}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vcas_pa}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=follow_drv_p}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=follow_drv_n}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=follow_pa_p}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=follow_pa_n}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=mirror_gate}
C {iopin.sym} -400 20 0 0 {name=p15 lab=ref_ground}
C {iopin.sym} -400 50 0 0 {name=p16 lab=vcc}
C {iopin.sym} -400 80 0 0 {name=p17 lab=gnd}
