v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch    Driver cascode, one Nx=3 device per arm
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qcep1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=3 per arm at 3.1 mA: keeps OP1dB above PA IP1dB at slow, 125 C} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Qcbp1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=cb}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {as CE} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rbp w=0.5u l=10.25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=vb_p}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=in_p}
T {5.35 kohm: R_B I_arm held at 16.7 kohm mA, same Ib R_B drop as the bias reference} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=Mclampp w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {base clamp, holds a few mV} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Qcen1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -20 260 0 0 {name=l16 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 290 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 260 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 260 0 0 {name=Qcbn1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 380 230 0 1 {name=l19 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 340 260 0 0 {name=l20 sig_type=std_logic lab=cb}
C {lab_pin.sym} 380 290 0 1 {name=l21 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 380 260 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=Rbn w=0.5u l=10.25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 0 {name=l23 sig_type=std_logic lab=vb_n}
C {lab_pin.sym} 720 290 0 0 {name=l24 sig_type=std_logic lab=in_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=Mclampn w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l25 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1060 260 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 290 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 260 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 0 520 0 0 {name=Rcas w=2u l=4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l29 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 0 550 0 0 {name=l30 sig_type=std_logic lab=cb}
T {18 ohm: isolates the vcas line from the decap} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=Mcas w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l31 sig_type=std_logic lab=cb}
C {lab_pin.sym} 340 520 0 0 {name=l32 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 380 550 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 520 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {cascode clamp} 400 450 0 0 0.2 0.2 {}
C {ind.sym} 0 780 0 0 {name=Ldec1 value=\{ldec_scale*11p\} m=1}
C {lab_pin.sym} 0 750 0 0 {name=l35 sig_type=std_logic lab=cb}
C {lab_pin.sym} 0 810 0 0 {name=l36 sig_type=std_logic lab=dl1}
T {11 pH: cap_rfcmim formulas, 20 um plate, 10 um feed} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 780 0 0 {name=Rdec1 w=2.5u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 750 0 0 {name=l37 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 360 810 0 0 {name=l38 sig_type=std_logic lab=dr1}
T {5 ohm damping: common-mode k above 1 at twice the ESL} 400 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 780 0 0 {name=Cdec1 model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {lab_pin.sym} 720 750 0 0 {name=l39 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 720 810 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {2 x 0.6 pF: split so each plate has its own via} 760 710 0 0 0.2 0.2 {}
C {ind.sym} 1080 780 0 0 {name=Ldec2 value=\{ldec_scale*11p\} m=1}
C {lab_pin.sym} 1080 750 0 0 {name=l41 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1080 810 0 0 {name=l42 sig_type=std_logic lab=dl2}
C {sg13g2_pr/rsil.sym} 1440 780 0 0 {name=Rdec2 w=2.5u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 750 0 0 {name=l43 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1440 810 0 0 {name=l44 sig_type=std_logic lab=dr2}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=Cdec2 model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {lab_pin.sym} 1800 750 0 0 {name=l45 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1800 810 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vb_p}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=vb_n}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=vcas}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=pdcas}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=gnd}
