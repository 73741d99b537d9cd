v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
match_mid.sch    Interstage match and driver collector feed
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {inductor.sym} 0 0 0 0 {name=Lfeedp l=48p spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=feed_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=in_p}
T {48 pH: resonates the driver output and the PA input} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cserp model=cap_cmim w=9u l=9u spiceprefix=X m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=out_p}
T {0.12 pF DC block: with Lfeed the driver's collector load.
74 fF gave 2.3 dB less gain at tt, and its wake-up run stopped} 400 -70 0 0 0.2 0.2 {}
C {inductor.sym} 0 260 0 0 {name=Lfeedn l=48p spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=feed_n}
C {lab_pin.sym} 0 290 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=Csern model=cap_cmim w=9u l=9u spiceprefix=X m=1}
C {lab_pin.sym} 360 230 0 0 {name=l7 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 360 290 0 0 {name=l8 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rsil.sym} 0 520 0 0 {name=Rfeedp w=12u l=22.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 550 0 0 {name=l10 sig_type=std_logic lab=feed_p}
T {13.9 ohm per arm: 83 mV at 6 mA is the sense drop, and the pair damps the common mode} 40 450 0 0 0.2 0.2 {}
C {ind.sym} 360 520 0 0 {name=Lvdec1 value=\{ldec_scale*12p\} m=1}
C {lab_pin.sym} 360 490 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 360 550 0 0 {name=l12 sig_type=std_logic lab=vl1}
T {12 pH plate ESL} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=Cvdec1 model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 720 490 0 0 {name=l13 sig_type=std_logic lab=vl1}
C {lab_pin.sym} 720 550 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {2 x 1 pF vcc decap} 760 450 0 0 0.2 0.2 {}
C {ind.sym} 1080 520 0 0 {name=Lvdec2 value=\{ldec_scale*12p\} m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1080 550 0 0 {name=l16 sig_type=std_logic lab=vl2}
C {sg13g2_pr/cap_cmim.sym} 1440 520 0 0 {name=Cvdec2 model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 1440 490 0 0 {name=l17 sig_type=std_logic lab=vl2}
C {lab_pin.sym} 1440 550 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {sg13g2_pr/rsil.sym} 0 780 0 0 {name=Rfeedn w=12u l=22.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 810 0 0 {name=l20 sig_type=std_logic lab=feed_n}
C {sg13g2_pr/cap_cmim.sym} 360 780 0 0 {name=Cfeed model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 360 750 0 0 {name=l21 sig_type=std_logic lab=feed_p}
C {lab_pin.sym} 360 810 0 0 {name=l22 sig_type=std_logic lab=feed_n}
T {1 pF across the feeds: the shunt inductors' RF current closes here and stays out of Rfeed} 400 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 780 0 0 {name=Rsensep w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 0 {name=l23 sig_type=std_logic lab=feed_p}
C {lab_pin.sym} 720 810 0 0 {name=l24 sig_type=std_logic lab=sense_p}
T {1 kohm isolates the pin. A 10 Mohm meter reads 0.25 mV low on both pins} 760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 780 0 0 {name=Rsensen w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 0 {name=l25 sig_type=std_logic lab=feed_n}
C {lab_pin.sym} 1080 810 0 0 {name=l26 sig_type=std_logic lab=sense_n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=sense_p}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=sense_n}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=gnd}
