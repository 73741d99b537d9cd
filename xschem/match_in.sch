v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
match_in.sch    Input match, 100 ohm to driver bases
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {inductor.sym} 0 0 0 0 {name=Lshp l=65p spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ctap}
T {65 pH to a centre tap: with Lser, 50 ohm to the two Nx=3 driver pairs} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cblkp model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=ser_p}
T {1 pF DC block} 400 -70 0 0 0.2 0.2 {}
C {inductor.sym} 720 0 0 0 {name=Lserp l=12p spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=ser_p}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=out_p}
T {12 pH: trims the match across 76 to 81 GHz} 760 -70 0 0 0.2 0.2 {}
C {inductor.sym} 0 260 0 0 {name=Lshn l=65p spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l7 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 0 290 0 0 {name=l8 sig_type=std_logic lab=ctap}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=Cblkn model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 360 230 0 0 {name=l9 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 360 290 0 0 {name=l10 sig_type=std_logic lab=ser_n}
C {inductor.sym} 720 260 0 0 {name=Lsern l=12p spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l11 sig_type=std_logic lab=ser_n}
C {lab_pin.sym} 720 290 0 0 {name=l12 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rsil.sym} 0 520 0 0 {name=Rcm w=2u l=6u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l13 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 0 550 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {25 ohm at the centre tap damps common mode only} 40 450 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=rf_n}
C {opin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=gnd}
