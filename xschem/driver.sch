v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch    Driver cascode, two Nx=3 devices per arm
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qcbp1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 400 160 0 0 {name=Qcep1 model=npn13G2 spiceprefix=X Nx=3}
N 420 -30 420 -60 {}
N 420 -60 500 -60 {}
C {lab_pin.sym} 500 -60 0 1 {name=l1 sig_type=std_logic lab=out_p}
N 420 30 420 80 {}
N 420 80 420 130 {}
C {lab_wire.sym} 420 80 0 0 {name=l2 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 160 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=cb_p}
N 420 190 420 220 {}
C {lab_pin.sym} 420 220 0 1 {name=l6 sig_type=std_logic lab=emitter_p}
N 380 160 320 160 {}
N 320 160 320 260 {}
N 320 160 200 160 {}
C {lab_pin.sym} 200 160 0 0 {name=l7 sig_type=std_logic lab=in_p}
T {two Nx=3 per arm at 6 mA, 1 mA an emitter: the
driver's 1 dB point stays 2 dB or more above the
PA's input 1 dB point at every corner} 460 -150 0 0 0.2 0.2 {}
T {CB as CE} 460 120 0 0 0.2 0.2 {}
T {second pair, stacked with the first
on the centre line} -100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qcbp2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -30 0 1 {name=l41 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=cb_p}
C {lab_pin.sym} 20 30 0 1 {name=l43 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 20 0 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Qcep2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 130 0 1 {name=l45 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 160 0 0 {name=l46 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 190 0 1 {name=l47 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 20 160 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=Rbp w=1u l=10.25u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 320 260 320 290 {}
N 320 350 320 380 {}
N 320 380 200 380 {}
C {lab_pin.sym} 200 380 0 0 {name=l8 sig_type=std_logic lab=vb_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 290 0 0 {name=Mclampp w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 260 400 260 {}
C {lab_pin.sym} 360 290 0 0 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 400 320 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 290 0 1 {name=l11 sig_type=std_logic lab=gnd}
T {2.7 kohm: R_B I_arm held at 16 kohm mA, same
Ib R_B drop as the bias reference, gm R_B / beta 1.1} 40 420 0 0 0.2 0.2 {}
T {base clamp} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 660 10 0 0 {name=Rcasp w=2u l=4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -20 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 70 0 0 {name=Mcasp w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l13 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 760 100 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 760 70 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 880 100 0 0 {name=Cdecp1 model=cap_rfcmim w=14u l=14u wfeed=8u spiceprefix=X}
N 880 70 880 40 {}
N 880 130 880 160 {}
C {lab_pin.sym} 850 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 980 70 0 0 {name=Rdampp w=5u l=2.3u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 980 130 0 0 {name=Cdampp model=cap_rfcmim w=20u l=20u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 950 130 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 980 100 0 0 {name=l18 sig_type=std_logic lab=damp_p}
N 660 40 760 40 {}
N 760 40 880 40 {}
N 880 40 980 40 {}
N 980 40 1040 40 {}
C {lab_pin.sym} 1040 40 0 1 {name=l19 sig_type=std_logic lab=cb_p}
N 880 160 980 160 {}
N 980 160 1040 160 {}
C {lab_pin.sym} 1040 160 0 1 {name=l20 sig_type=std_logic lab=plate_gnd}
T {18 ohm: keeps the vcas line off the plates} 700 -80 0 0 0.2 0.2 {}
T {cascode
clamp} 800 100 0 0 0.2 0.2 {}
T {0.29 pF plate, self-resonant near 100 GHz} 880 190 0 0 0.2 0.2 {}
T {damping branch} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Qcbn1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 400 760 0 0 {name=Qcen1 model=npn13G2 spiceprefix=X Nx=3}
N 420 570 420 540 {}
N 420 540 500 540 {}
C {lab_pin.sym} 500 540 0 1 {name=l21 sig_type=std_logic lab=out_n}
N 420 630 420 680 {}
N 420 680 420 730 {}
C {lab_wire.sym} 420 680 0 0 {name=l22 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 420 600 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 760 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 600 0 0 {name=l25 sig_type=std_logic lab=cb_n}
N 420 790 420 820 {}
C {lab_pin.sym} 420 820 0 1 {name=l26 sig_type=std_logic lab=emitter_n}
N 380 760 320 760 {}
N 320 760 320 860 {}
N 320 760 200 760 {}
C {lab_pin.sym} 200 760 0 0 {name=l27 sig_type=std_logic lab=in_n}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qcbn2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=cb_n}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 760 0 0 {name=Qcen2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 730 0 1 {name=l53 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -20 760 0 0 {name=l54 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 790 0 1 {name=l55 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 20 760 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 920 0 0 {name=Rbn w=1u l=10.25u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 320 860 320 890 {}
N 320 950 320 980 {}
N 320 980 200 980 {}
C {lab_pin.sym} 200 980 0 0 {name=l28 sig_type=std_logic lab=vb_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 890 0 0 {name=Mclampn w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 860 400 860 {}
C {lab_pin.sym} 360 890 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 400 920 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 890 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 660 610 0 0 {name=Rcasn w=2u l=4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 580 0 0 {name=l32 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 670 0 0 {name=Mcasn w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l33 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 760 700 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 760 670 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 880 700 0 0 {name=Cdecn1 model=cap_rfcmim w=14u l=14u wfeed=8u spiceprefix=X}
N 880 670 880 640 {}
N 880 730 880 760 {}
C {lab_pin.sym} 850 700 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 980 670 0 0 {name=Rdampn w=5u l=2.3u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 980 730 0 0 {name=Cdampn model=cap_rfcmim w=20u l=20u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 950 730 0 0 {name=l37 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 980 700 0 0 {name=l38 sig_type=std_logic lab=damp_n}
N 660 640 760 640 {}
N 760 640 880 640 {}
N 880 640 980 640 {}
N 980 640 1040 640 {}
C {lab_pin.sym} 1040 640 0 1 {name=l39 sig_type=std_logic lab=cb_n}
N 880 760 980 760 {}
N 980 760 1040 760 {}
C {lab_pin.sym} 1040 760 0 1 {name=l40 sig_type=std_logic lab=plate_gnd}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=cb_p}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=cb_n}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=plate_gnd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=emitter_p}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=emitter_n}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=vb_p}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vb_n}
C {ipin.sym} -400 30 0 0 {name=p12 lab=vcas}
C {ipin.sym} -400 60 0 0 {name=p13 lab=pd}
C {ipin.sym} -400 90 0 0 {name=p14 lab=pdcas}
C {iopin.sym} -400 120 0 0 {name=p15 lab=gnd}
