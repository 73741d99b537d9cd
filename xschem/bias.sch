v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    Reference, arm bias lines and cascode lines
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {------------------------------------------------------------
Reference input and feeds
------------------------------------------------------------} -400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rref w=1u l=9.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ref_gate}
T {2.6 kohm: cascode gate 0.26 V
above the diode} 40 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mrefc w=40u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {pin 1.12 V typ, 1.22 V at ss -40 C} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=Mref w=20u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {100 uA reference diode. Every NMOS
mirror device has its Vds held by
a cascode, so L=0.5u costs no
accuracy and keeps ref_gate fast} 840 -136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mpfeed w=50u l=0.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=pfeed_mid}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 1220 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {2.5 x Mref, 250 uA into the PMOS
diode} 1240 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Qfeedc Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=pfeed_mid}
C {lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {NPN cascodes: their collectors
swing with vcc, and a few fF of
Cbc keep that swing off iref. A
MOS cascode here puts about 0.07%
ripple into every line} 1640 -158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Mvfeed w=20u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 sig_type=std_logic lab=vfeed_mid}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 2020 0 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {100 uA for the cascode line
sources} 2040 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Qvfeedc Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l23 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=vfeed_mid}
C {lab_pin.sym} 2420 0 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
PMOS diodes
------------------------------------------------------------} -400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mpdio w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 330 0 1 {name=l29 sig_type=std_logic lab=mirror_top}
C {lab_pin.sym} 20 300 0 1 {name=l30 sig_type=std_logic lab=vcc}
T {unit diode at 250 uA, fast wake-up
of both gate lines} 40 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=Mpdioc w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l31 sig_type=std_logic lab=mirror_top}
C {lab_pin.sym} 380 300 0 0 {name=l32 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 420 330 0 1 {name=l33 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 420 300 0 1 {name=l34 sig_type=std_logic lab=mirror_top}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rmcas w=1u l=4.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l35 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 800 330 0 0 {name=l36 sig_type=std_logic lab=mirror_cascode}
T {1.2 kohm: cascode gate 0.3 V under
mirror_gate} 840 208 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=Cmcas w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l500 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1000 330 0 0 {name=l501 sig_type=std_logic lab=mirror_cascode}
T {1.35 pF from vcc: holds the cascode gate
near vcc at wake-up, where the NMOS
mirrors start from ref_gate at vcc and
Qfeedc otherwise saturated} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=Mvdio w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {own diode keeps the switched
sources off the precision lines} 1240 208 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Arm line drv_p
------------------------------------------------------------} -400 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Msrc_drv_p w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=src_drv_p}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {250 uA unit. 120 um lowers the pair's
Vdsat for the 0.55 V it has at ss, -40 C} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=Msrcc_drv_p w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 sig_type=std_logic lab=src_drv_p}
C {lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 420 630 0 1 {name=l47 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=src_drv_p}
T {cascode in its own well, 0.5 V Vsd
at 2.5 V} 440 508 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Qref_drv_p Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3200 600 0 0 {name=Cmill_drv_p w=9.5u l=9.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3200 570 0 0 {name=lmill_p1 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 3200 630 0 0 {name=lmill_p2 sig_type=std_logic lab=base_drv_p}
T {140 fF Miller: splits the poles of the
helper loop, 45 deg or more at fast} 3240 508 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l49 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 780 600 0 0 {name=l50 sig_type=std_logic lab=base_drv_p}
C {lab_pin.sym} 820 630 0 1 {name=l51 sig_type=std_logic lab=emit_drv_p}
C {lab_pin.sym} 820 600 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {Nx=1 at 250 uA, a quarter of the
arm density} 840 508 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 600 0 0 {name=Remit_drv_p w=2u l=84u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l53 sig_type=std_logic lab=emit_drv_p}
C {lab_pin.sym} 1200 630 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {293 ohm: sets the arm to reference
ratio of 24, rsil tracks Vt} 1240 508 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=Rbase_drv_p w=0.5u l=131u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l55 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 1600 630 0 0 {name=l56 sig_type=std_logic lab=base_drv_p}
T {68 kohm: its Ib drop equals the Ib
R_B drop of a driver arm} 1640 508 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Qhelp_drv_p Nx=10 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 600 0 0 {name=l58 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} 2020 630 0 1 {name=l59 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 2020 600 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {beta helper inside the loop. Nx=10,
so with 100 uA more Qref's collector
stays within 6 mV} 2040 508 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=Rfilt_drv_p w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l61 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 2400 630 0 0 {name=l62 sig_type=std_logic lab=vb_drv_p}
T {100 ohm, also the trim drop} 2440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=Cfilt_drv_p w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l63 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 2800 630 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {2 pF, 0.2 ns with Rfilt} 2840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=Rstand_drv_p w=0.5u l=17.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 570 0 0 {name=l502 sig_type=std_logic lab=sense_drv_p}
C {lab_pin.sym} 3600 630 0 0 {name=l503 sig_type=std_logic lab=gnd}
T {9.2 kohm, 100 uA standing in the
helper, which otherwise runs on
base current alone: even trim steps
on ff, and a code lifts Qref's
collector little} 3640 508 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Arm line drv_n
------------------------------------------------------------} -400 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Msrc_drv_n w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 930 0 1 {name=l67 sig_type=std_logic lab=src_drv_n}
C {lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=Msrcc_drv_n w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l69 sig_type=std_logic lab=src_drv_n}
C {lab_pin.sym} 380 900 0 0 {name=l70 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 420 930 0 1 {name=l71 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 420 900 0 1 {name=l72 sig_type=std_logic lab=src_drv_n}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=Qref_drv_n Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3200 900 0 0 {name=Cmill_drv_n w=9.5u l=9.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3200 870 0 0 {name=lmill_n1 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 3200 930 0 0 {name=lmill_n2 sig_type=std_logic lab=base_drv_n}
C {lab_pin.sym} 820 870 0 1 {name=l73 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 780 900 0 0 {name=l74 sig_type=std_logic lab=base_drv_n}
C {lab_pin.sym} 820 930 0 1 {name=l75 sig_type=std_logic lab=emit_drv_n}
C {lab_pin.sym} 820 900 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1200 900 0 0 {name=Remit_drv_n w=2u l=84u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l77 sig_type=std_logic lab=emit_drv_n}
C {lab_pin.sym} 1200 930 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=Rbase_drv_n w=0.5u l=131u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l79 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 1600 930 0 0 {name=l80 sig_type=std_logic lab=base_drv_n}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=Qhelp_drv_n Nx=10 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 900 0 0 {name=l82 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 2020 930 0 1 {name=l83 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 2020 900 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=Rfilt_drv_n w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l85 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 2400 930 0 0 {name=l86 sig_type=std_logic lab=vb_drv_n}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=Cfilt_drv_n w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l87 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 2800 930 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3600 900 0 0 {name=Rstand_drv_n w=0.5u l=17.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 870 0 0 {name=l504 sig_type=std_logic lab=sense_drv_n}
C {lab_pin.sym} 3600 930 0 0 {name=l505 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Arm source pa_p, reference devices in pa
------------------------------------------------------------} -400 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Msrc_pa_p w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=src_pa_p}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=Msrcc_pa_p w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 sig_type=std_logic lab=src_pa_p}
C {lab_pin.sym} 380 1200 0 0 {name=l94 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 420 1230 0 1 {name=l95 sig_type=std_logic lab=follow_pa_p}
C {lab_pin.sym} 420 1200 0 1 {name=l96 sig_type=std_logic lab=src_pa_p}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=Cfilt_pa_p w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l111 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 2800 1230 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Arm source pa_n
------------------------------------------------------------} -400 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Msrc_pa_n w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1500 0 0 {name=l116 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 1530 0 1 {name=l117 sig_type=std_logic lab=src_pa_n}
C {lab_pin.sym} 20 1500 0 1 {name=l118 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=Msrcc_pa_n w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l119 sig_type=std_logic lab=src_pa_n}
C {lab_pin.sym} 380 1500 0 0 {name=l120 sig_type=std_logic lab=mirror_cascode}
C {lab_pin.sym} 420 1530 0 1 {name=l121 sig_type=std_logic lab=follow_pa_n}
C {lab_pin.sym} 420 1500 0 1 {name=l122 sig_type=std_logic lab=src_pa_n}
C {sg13g2_pr/cap_cmim.sym} 2800 1500 0 0 {name=Cfilt_pa_n w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=l137 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 2800 1530 0 0 {name=l138 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Cascode line vcas_drv
------------------------------------------------------------} -400 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mcsrc_drv w=280u l=0.5u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l141 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1800 0 0 {name=l142 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 20 1830 0 1 {name=l143 sig_type=std_logic lab=cfeed_drv}
C {lab_pin.sym} 20 1800 0 1 {name=l144 sig_type=std_logic lab=vcc}
T {14 x Mvdio, 1.4 mA: R2, the CB
bases and at least 0.6 mA of shunt} 40 1708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=Mcsw_drv w=40u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l145 sig_type=std_logic lab=cfeed_drv}
C {lab_pin.sym} 380 1800 0 0 {name=l146 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 420 1830 0 1 {name=l147 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 420 1800 0 1 {name=l148 sig_type=std_logic lab=vcc}
T {opens while pdcas is high} 440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=Mcdiv_drv w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l149 sig_type=std_logic lab=cfeed_drv}
C {lab_pin.sym} 780 1800 0 0 {name=l150 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 820 1830 0 1 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 1800 0 1 {name=l152 sig_type=std_logic lab=gnd}
T {takes the source current while the
cascodes are held off, so Mcsrc
never leaves saturation and kicks
no charge into vsrc_gate at en_cas} 840 1664 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=Qsense_drv Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l153 sig_type=std_logic lab=cgate_drv}
C {lab_pin.sym} 1180 1800 0 0 {name=l154 sig_type=std_logic lab=cbase_drv}
C {lab_pin.sym} 1220 1830 0 1 {name=l155 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 1800 0 1 {name=l156 sig_type=std_logic lab=gnd}
T {senses the line through R2 and R1,
100 uA from Mpull} 1240 1708 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 1800 0 0 {name=Rcsil_drv w=1.5u l=757u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l157 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 1600 1830 0 0 {name=l158 sig_type=std_logic lab=cbase_drv}
T {R2, 3.5 kohm rsil: vcas = VBE (1 + R2/R1)
plus the sink's 27 uA in R2. R2 over R1 rises
with temperature and cancels the VBE drift:
1.75, 1.80 and 1.79 V at -40, 27 and 125 C (tt),
1.87 V at slow process and 125 C, 1.71 V at fast} 1640 1686 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=Cbyp_drv w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l159 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 2000 1830 0 0 {name=l160 sig_type=std_logic lab=cbase_drv}
T {150 fF: loop phase margin} 2040 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=Msinksw_drv w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l161 sig_type=std_logic lab=cbase_drv}
C {lab_pin.sym} 2380 1800 0 0 {name=l162 sig_type=std_logic lab=cas_on}
C {lab_pin.sym} 2420 1830 0 1 {name=l163 sig_type=std_logic lab=csink_drv}
C {lab_pin.sym} 2420 1800 0 1 {name=l164 sig_type=std_logic lab=gnd}
T {no cascode on the sink, so no gate
load on iref} 2440 1708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1800 0 0 {name=Msink_drv w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l165 sig_type=std_logic lab=csink_drv}
C {lab_pin.sym} 2780 1800 0 0 {name=l166 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2820 1830 0 1 {name=l167 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 2820 1800 0 1 {name=l168 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 3200 1800 0 0 {name=Rcbe_drv w=1.5u l=100u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1770 0 0 {name=l300 sig_type=std_logic lab=cbase_drv}
C {lab_pin.sym} 3200 1830 0 0 {name=l301 sig_type=std_logic lab=cfoot_drv}
T {R1, rsil in series with rppd, 3.1 kohm
in all. Its rsil share sets the slope} 3240 1686 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1800 0 0 {name=Rcbep_drv w=1u l=9.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1770 0 0 {name=l302 sig_type=std_logic lab=cfoot_drv}
C {lab_pin.sym} 3600 1830 0 0 {name=l303 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1800 0 0 {name=Mpull_drv w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 1 {name=l310 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3980 1800 0 0 {name=l311 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 4020 1830 0 1 {name=l312 sig_type=std_logic lab=cgate_drv}
C {lab_pin.sym} 4020 1800 0 1 {name=l313 sig_type=std_logic lab=vcc}
T {copy of Mvdio, biases Qsense} 4040 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 1800 0 0 {name=Mshunt_drv w=200u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1770 0 1 {name=l314 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} 4380 1800 0 0 {name=l315 sig_type=std_logic lab=cgate_drv}
C {lab_pin.sym} 4420 1830 0 1 {name=l316 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4420 1800 0 1 {name=l317 sig_type=std_logic lab=vcas_drv}
T {shunt, returns the unused source
current and what the CB bases return} 4440 1708 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4800 1800 0 0 {name=Rgate_drv w=0.5u l=36.8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1770 0 0 {name=l350 sig_type=std_logic lab=cgate_drv}
C {lab_pin.sym} 4800 1830 0 0 {name=l351 sig_type=std_logic lab=gnd}
T {100 kohm: outweighs the negative output
conductance that self-heating gives
Qsense, which would turn the loop over} 4840 1664 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5200 1800 0 0 {name=Ccomp_drv w=37u l=37u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 5200 1770 0 0 {name=l370 sig_type=std_logic lab=cgate_drv}
C {lab_pin.sym} 5200 1830 0 0 {name=l371 sig_type=std_logic lab=cbase_drv}
T {2 pF Miller: 88 deg or more} 5240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 1800 0 0 {name=Mcgate_drv w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1770 0 1 {name=l390 sig_type=std_logic lab=cgate_drv}
C {lab_pin.sym} 5580 1800 0 0 {name=l391 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 5620 1830 0 1 {name=l392 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5620 1800 0 1 {name=l393 sig_type=std_logic lab=gnd}
T {holds the shunt gate low while pdcas
is high, so the line cannot run to vcc
at en_cas} 5640 1664 0 0 0.2 0.2 {}
T {quarter of Mref, about 27 uA, so
0.1 V of the line comes from iref} 2840 1708 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Cascode line vcas_pa
------------------------------------------------------------} -400 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=Mcsrc_pa w=280u l=0.5u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l169 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 2100 0 0 {name=l170 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 20 2130 0 1 {name=l171 sig_type=std_logic lab=cfeed_pa}
C {lab_pin.sym} 20 2100 0 1 {name=l172 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2100 0 0 {name=Mcsw_pa w=40u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l173 sig_type=std_logic lab=cfeed_pa}
C {lab_pin.sym} 380 2100 0 0 {name=l174 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 420 2130 0 1 {name=l175 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 420 2100 0 1 {name=l176 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=Mcdiv_pa w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l177 sig_type=std_logic lab=cfeed_pa}
C {lab_pin.sym} 780 2100 0 0 {name=l178 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 820 2130 0 1 {name=l179 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 2100 0 1 {name=l180 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=Qsense_pa Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l181 sig_type=std_logic lab=cgate_pa}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 sig_type=std_logic lab=cbase_pa}
C {lab_pin.sym} 1220 2130 0 1 {name=l183 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 2100 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1600 2100 0 0 {name=Rcsil_pa w=1.5u l=757u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l185 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 1600 2130 0 0 {name=l186 sig_type=std_logic lab=cbase_pa}
C {sg13g2_pr/cap_cmim.sym} 2000 2100 0 0 {name=Cbyp_pa w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l187 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 2000 2130 0 0 {name=l188 sig_type=std_logic lab=cbase_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2100 0 0 {name=Msinksw_pa w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l189 sig_type=std_logic lab=cbase_pa}
C {lab_pin.sym} 2380 2100 0 0 {name=l190 sig_type=std_logic lab=cas_on}
C {lab_pin.sym} 2420 2130 0 1 {name=l191 sig_type=std_logic lab=csink_pa}
C {lab_pin.sym} 2420 2100 0 1 {name=l192 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2100 0 0 {name=Msink_pa w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l193 sig_type=std_logic lab=csink_pa}
C {lab_pin.sym} 2780 2100 0 0 {name=l194 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 2820 2130 0 1 {name=l195 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} 2820 2100 0 1 {name=l196 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 3200 2100 0 0 {name=Rcbe_pa w=1.5u l=100u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 2070 0 0 {name=l320 sig_type=std_logic lab=cbase_pa}
C {lab_pin.sym} 3200 2130 0 0 {name=l321 sig_type=std_logic lab=cfoot_pa}
C {sg13g2_pr/rppd.sym} 3600 2100 0 0 {name=Rcbep_pa w=1u l=9.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2070 0 0 {name=l322 sig_type=std_logic lab=cfoot_pa}
C {lab_pin.sym} 3600 2130 0 0 {name=l323 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 2100 0 0 {name=Mpull_pa w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2070 0 1 {name=l330 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3980 2100 0 0 {name=l331 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 4020 2130 0 1 {name=l332 sig_type=std_logic lab=cgate_pa}
C {lab_pin.sym} 4020 2100 0 1 {name=l333 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 2100 0 0 {name=Mshunt_pa w=200u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2070 0 1 {name=l334 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 4380 2100 0 0 {name=l335 sig_type=std_logic lab=cgate_pa}
C {lab_pin.sym} 4420 2130 0 1 {name=l336 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4420 2100 0 1 {name=l337 sig_type=std_logic lab=vcas_pa}
C {sg13g2_pr/rhigh.sym} 4800 2100 0 0 {name=Rgate_pa w=0.5u l=36.8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 2070 0 0 {name=l360 sig_type=std_logic lab=cgate_pa}
C {lab_pin.sym} 4800 2130 0 0 {name=l361 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 5200 2100 0 0 {name=Ccomp_pa w=37u l=37u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 5200 2070 0 0 {name=l380 sig_type=std_logic lab=cgate_pa}
C {lab_pin.sym} 5200 2130 0 0 {name=l381 sig_type=std_logic lab=cbase_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 2100 0 0 {name=Mcgate_pa w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2070 0 1 {name=l396 sig_type=std_logic lab=cgate_pa}
C {lab_pin.sym} 5580 2100 0 0 {name=l397 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 5620 2130 0 1 {name=l398 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5620 2100 0 1 {name=l399 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Helper line vhelp_pa
------------------------------------------------------------} -400 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mcsrc_help w=200u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l400 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 2400 0 0 {name=l401 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 20 2430 0 1 {name=l402 sig_type=std_logic lab=vhelp_pa}
C {lab_pin.sym} 20 2400 0 1 {name=l403 sig_type=std_logic lab=vcc}
T {10 x Mvdio, 1 mA: R2, both PA helpers
under full drive and full-scale trim,
and the shunt's least current} 40 2286 0 0 0.2 0.2 {}
T {no switch: vsrc_gate is at vcc in
power-down and the line is clamped} 40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 2400 0 0 {name=Qsense_help Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l404 sig_type=std_logic lab=cgate_help}
C {lab_pin.sym} 380 2400 0 0 {name=l405 sig_type=std_logic lab=cbase_help}
C {lab_pin.sym} 420 2430 0 1 {name=l406 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 2400 0 1 {name=l407 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 800 2400 0 0 {name=Rcsil_help w=1.5u l=757u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l408 sig_type=std_logic lab=vhelp_pa}
C {lab_pin.sym} 800 2430 0 0 {name=l409 sig_type=std_logic lab=cbase_help}
T {R2 and R1 as in the cascode lines,
so the helpers' collectors sit at
vcas and never below their bases} 840 2286 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=Cbyp_help w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l410 sig_type=std_logic lab=vhelp_pa}
C {lab_pin.sym} 1200 2430 0 0 {name=l411 sig_type=std_logic lab=cbase_help}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=Msink_help w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l412 sig_type=std_logic lab=cbase_help}
C {lab_pin.sym} 1580 2400 0 0 {name=l413 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1620 2430 0 1 {name=l414 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 2400 0 1 {name=l415 sig_type=std_logic lab=gnd}
T {source on gnd and no switch: on ref_ground
it would join R1 to the mirror drains in
power-down, when ref_gate sits at iref} 1640 2286 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 2400 0 0 {name=Rcbe_help w=1.5u l=100u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l416 sig_type=std_logic lab=cbase_help}
C {lab_pin.sym} 2000 2430 0 0 {name=l417 sig_type=std_logic lab=cfoot_help}
C {sg13g2_pr/rppd.sym} 2400 2400 0 0 {name=Rcbep_help w=1u l=9.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l418 sig_type=std_logic lab=cfoot_help}
C {lab_pin.sym} 2400 2430 0 0 {name=l419 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2400 0 0 {name=Mpull_help w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=l420 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2780 2400 0 0 {name=l421 sig_type=std_logic lab=vsrc_gate}
C {lab_pin.sym} 2820 2430 0 1 {name=l422 sig_type=std_logic lab=cgate_help}
C {lab_pin.sym} 2820 2400 0 1 {name=l423 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 2400 0 0 {name=Mshunt_help w=200u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l424 sig_type=std_logic lab=vhelp_pa}
C {lab_pin.sym} 3180 2400 0 0 {name=l425 sig_type=std_logic lab=cgate_help}
C {lab_pin.sym} 3220 2430 0 1 {name=l426 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3220 2400 0 1 {name=l427 sig_type=std_logic lab=vhelp_pa}
C {sg13g2_pr/rhigh.sym} 3600 2400 0 0 {name=Rgate_help w=0.5u l=36.8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2370 0 0 {name=l428 sig_type=std_logic lab=cgate_help}
C {lab_pin.sym} 3600 2430 0 0 {name=l429 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 4000 2400 0 0 {name=Ccomp_help w=37u l=37u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 4000 2370 0 0 {name=l430 sig_type=std_logic lab=cgate_help}
C {lab_pin.sym} 4000 2430 0 0 {name=l431 sig_type=std_logic lab=cbase_help}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=pdcas}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=cas_on}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vb_drv_p}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vb_drv_n}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vb_pa_p}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vb_pa_n}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vcas_drv}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vcas_pa}
C {iopin.sym} -400 -145 0 0 {name=p18 lab=vhelp_pa}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=follow_drv_p}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=follow_drv_n}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=follow_pa_p}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=follow_pa_n}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=mirror_gate}
C {iopin.sym} -400 20 0 0 {name=p15 lab=ref_ground}
C {iopin.sym} -400 50 0 0 {name=p16 lab=vcc}
C {iopin.sym} -400 80 0 0 {name=p17 lab=gnd}
