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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Msrc w=52.8u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=src_top}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {0.44 x the bias diode, 110 uA with
its Vds held by Msrcc. Off in
power-down with mirror_gate at vcc} 40 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mdiode w=36u l=1u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {3 uA/um, close to weak inversion} 440 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=Rdiode w=0.5u l=178u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {2.5 kohm rsil against rhigh and rppd in
the legs. The leg current follows their
ratio, 0.74 at -40 C and 1.43 at 125 C
(driver) and 0.71 and 1.52 (PA), which is
how the trim of an arm moves against its
area mismatch} 840 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Msrcc w=52.8u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l300 sig_type=std_logic lab=src_top}
C {lab_pin.sym} 1180 0 0 0 {name=l301 sig_type=std_logic lab=cas_gate}
C {lab_pin.sym} 1220 30 0 1 {name=l302 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1220 0 0 1 {name=l303 sig_type=std_logic lab=src_top}
T {cascode in its own well, so the
unit current no longer follows
the rail through Msrc} 1240 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=Mcasdio w=1.5u l=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l304 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l305 sig_type=std_logic lab=cas_gate}
C {lab_pin.sym} 1620 30 0 1 {name=l306 sig_type=std_logic lab=cas_gate}
C {lab_pin.sym} 1620 0 0 1 {name=l307 sig_type=std_logic lab=vcc}
T {weak diode, 1.6 V under vcc at 11 uA,
leaves Msrc 0.5 to 0.9 V of Vsd} 1640 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mcasfeed w=4.8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l308 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 0 0 0 {name=l309 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2020 30 0 1 {name=l310 sig_type=std_logic lab=cas_feed}
C {lab_pin.sym} 2020 0 0 1 {name=l311 sig_type=std_logic lab=vcc}
T {10 uA from the reference, off with
mirror_gate in power-down} 2040 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mcasn1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l312 sig_type=std_logic lab=cas_feed}
C {lab_pin.sym} 2380 0 0 0 {name=l313 sig_type=std_logic lab=cas_feed}
C {lab_pin.sym} 2420 30 0 1 {name=l314 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2420 0 0 1 {name=l315 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=Mcasn2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l316 sig_type=std_logic lab=cas_gate}
C {lab_pin.sym} 2780 0 0 0 {name=l317 sig_type=std_logic lab=cas_feed}
C {lab_pin.sym} 2820 30 0 1 {name=l318 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2820 0 0 1 {name=l319 sig_type=std_logic lab=gnd}
T {sinks the feed from Mcasdio} 2840 -70 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Legs of the driver, p arm
------------------------------------------------------------} -400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mdrv_p0 w=18u l=1u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 20 330 0 0 {name=l12 sig_type=std_logic lab=source_drv_p0}
C {lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 300 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=Rdrv_p0 w=1u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l15 sig_type=std_logic lab=source_drv_p0}
C {lab_pin.sym} 400 330 0 0 {name=l16 sig_type=std_logic lab=mid_drv_p0}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rdrvs_p0 w=1u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l600 sig_type=std_logic lab=mid_drv_p0}
C {lab_pin.sym} 600 330 0 0 {name=l601 sig_type=std_logic lab=bit_drv_p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mbit_drv_p0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 sig_type=std_logic lab=bit_drv_p0}
C {lab_pin.sym} 820 330 0 0 {name=l18 sig_type=std_logic lab=sign_drv_p0}
C {lab_pin.sym} 780 300 0 0 {name=l19 sig_type=std_logic lab=trim_drv0}
C {lab_pin.sym} 820 300 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Msign_drv_p0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l21 sig_type=std_logic lab=sign_drv_p0}
C {lab_pin.sym} 1220 330 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 300 0 0 {name=l23 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 1220 300 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {unit 15.5 kohm, half rhigh, half rppd:
2.6% of a driver arm, 1.9% on ss, where
code 15 spans 4.3 sigma of the spread} 440 206 0 0 0.2 0.2 {}
T {18 um a unit, 0.4 of the diode's
density, so the leg's Vgs takes little
of its current's rise with temperature} 40 176 0 0 0.2 0.2 {}
T {switches at the foot, where 1.2 V
gates drive them hard. Width
follows the weight, so each leg
keeps the same small share of Ron} 840 164 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mdrv_p1 w=36u l=1u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l25 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 1620 330 0 0 {name=l26 sig_type=std_logic lab=source_drv_p1}
C {lab_pin.sym} 1580 300 0 0 {name=l27 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1620 300 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=Rdrv_p1 w=2u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l29 sig_type=std_logic lab=source_drv_p1}
C {lab_pin.sym} 2000 330 0 0 {name=l30 sig_type=std_logic lab=mid_drv_p1}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=Rdrvs_p1 w=2u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 0 {name=l602 sig_type=std_logic lab=mid_drv_p1}
C {lab_pin.sym} 2200 330 0 0 {name=l603 sig_type=std_logic lab=bit_drv_p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=Mbit_drv_p1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l31 sig_type=std_logic lab=bit_drv_p1}
C {lab_pin.sym} 2420 330 0 0 {name=l32 sig_type=std_logic lab=sign_drv_p1}
C {lab_pin.sym} 2380 300 0 0 {name=l33 sig_type=std_logic lab=trim_drv1}
C {lab_pin.sym} 2420 300 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=Msign_drv_p1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l35 sig_type=std_logic lab=sign_drv_p1}
C {lab_pin.sym} 2820 330 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 300 0 0 {name=l37 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 2820 300 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=Mdrv_p2 w=72u l=1u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l39 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 3220 330 0 0 {name=l40 sig_type=std_logic lab=source_drv_p2}
C {lab_pin.sym} 3180 300 0 0 {name=l41 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3220 300 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 3600 300 0 0 {name=Rdrv_p2 w=4u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 270 0 0 {name=l43 sig_type=std_logic lab=source_drv_p2}
C {lab_pin.sym} 3600 330 0 0 {name=l44 sig_type=std_logic lab=mid_drv_p2}
C {sg13g2_pr/rppd.sym} 3800 300 0 0 {name=Rdrvs_p2 w=4u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 270 0 0 {name=l604 sig_type=std_logic lab=mid_drv_p2}
C {lab_pin.sym} 3800 330 0 0 {name=l605 sig_type=std_logic lab=bit_drv_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=Mbit_drv_p2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l45 sig_type=std_logic lab=bit_drv_p2}
C {lab_pin.sym} 4020 330 0 0 {name=l46 sig_type=std_logic lab=sign_drv_p2}
C {lab_pin.sym} 3980 300 0 0 {name=l47 sig_type=std_logic lab=trim_drv2}
C {lab_pin.sym} 4020 300 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=Msign_drv_p2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l49 sig_type=std_logic lab=sign_drv_p2}
C {lab_pin.sym} 4420 330 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4380 300 0 0 {name=l51 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 4420 300 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=Mdrv_p3 w=144u l=1u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l53 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 4820 330 0 0 {name=l54 sig_type=std_logic lab=source_drv_p3}
C {lab_pin.sym} 4780 300 0 0 {name=l55 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 4820 300 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 5200 300 0 0 {name=Rdrv_p3 w=8u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 270 0 0 {name=l57 sig_type=std_logic lab=source_drv_p3}
C {lab_pin.sym} 5200 330 0 0 {name=l58 sig_type=std_logic lab=mid_drv_p3}
C {sg13g2_pr/rppd.sym} 5400 300 0 0 {name=Rdrvs_p3 w=8u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 270 0 0 {name=l606 sig_type=std_logic lab=mid_drv_p3}
C {lab_pin.sym} 5400 330 0 0 {name=l607 sig_type=std_logic lab=bit_drv_p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 300 0 0 {name=Mbit_drv_p3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 0 {name=l59 sig_type=std_logic lab=bit_drv_p3}
C {lab_pin.sym} 5620 330 0 0 {name=l60 sig_type=std_logic lab=sign_drv_p3}
C {lab_pin.sym} 5580 300 0 0 {name=l61 sig_type=std_logic lab=trim_drv3}
C {lab_pin.sym} 5620 300 0 0 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 300 0 0 {name=Msign_drv_p3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 270 0 0 {name=l63 sig_type=std_logic lab=sign_drv_p3}
C {lab_pin.sym} 6020 330 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5980 300 0 0 {name=l65 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 6020 300 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Legs of the driver, n arm
------------------------------------------------------------} -400 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mdrv_n0 w=18u l=1u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 20 630 0 0 {name=l68 sig_type=std_logic lab=source_drv_n0}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=Rdrv_n0 w=1u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l71 sig_type=std_logic lab=source_drv_n0}
C {lab_pin.sym} 400 630 0 0 {name=l72 sig_type=std_logic lab=mid_drv_n0}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rdrvs_n0 w=1u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l608 sig_type=std_logic lab=mid_drv_n0}
C {lab_pin.sym} 600 630 0 0 {name=l609 sig_type=std_logic lab=bit_drv_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mbit_drv_n0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=bit_drv_n0}
C {lab_pin.sym} 820 630 0 0 {name=l74 sig_type=std_logic lab=sign_drv_n0}
C {lab_pin.sym} 780 600 0 0 {name=l75 sig_type=std_logic lab=trim_drv0}
C {lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Msign_drv_n0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l77 sig_type=std_logic lab=sign_drv_n0}
C {lab_pin.sym} 1220 630 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 600 0 0 {name=l79 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mdrv_n1 w=36u l=1u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l81 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 1620 630 0 0 {name=l82 sig_type=std_logic lab=source_drv_n1}
C {lab_pin.sym} 1580 600 0 0 {name=l83 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1620 600 0 0 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2000 600 0 0 {name=Rdrv_n1 w=2u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l85 sig_type=std_logic lab=source_drv_n1}
C {lab_pin.sym} 2000 630 0 0 {name=l86 sig_type=std_logic lab=mid_drv_n1}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=Rdrvs_n1 w=2u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l610 sig_type=std_logic lab=mid_drv_n1}
C {lab_pin.sym} 2200 630 0 0 {name=l611 sig_type=std_logic lab=bit_drv_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=Mbit_drv_n1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l87 sig_type=std_logic lab=bit_drv_n1}
C {lab_pin.sym} 2420 630 0 0 {name=l88 sig_type=std_logic lab=sign_drv_n1}
C {lab_pin.sym} 2380 600 0 0 {name=l89 sig_type=std_logic lab=trim_drv1}
C {lab_pin.sym} 2420 600 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=Msign_drv_n1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l91 sig_type=std_logic lab=sign_drv_n1}
C {lab_pin.sym} 2820 630 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 600 0 0 {name=l93 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 2820 600 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=Mdrv_n2 w=72u l=1u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l95 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 3220 630 0 0 {name=l96 sig_type=std_logic lab=source_drv_n2}
C {lab_pin.sym} 3180 600 0 0 {name=l97 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3220 600 0 0 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 3600 600 0 0 {name=Rdrv_n2 w=4u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 570 0 0 {name=l99 sig_type=std_logic lab=source_drv_n2}
C {lab_pin.sym} 3600 630 0 0 {name=l100 sig_type=std_logic lab=mid_drv_n2}
C {sg13g2_pr/rppd.sym} 3800 600 0 0 {name=Rdrvs_n2 w=4u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 570 0 0 {name=l612 sig_type=std_logic lab=mid_drv_n2}
C {lab_pin.sym} 3800 630 0 0 {name=l613 sig_type=std_logic lab=bit_drv_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=Mbit_drv_n2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 570 0 0 {name=l101 sig_type=std_logic lab=bit_drv_n2}
C {lab_pin.sym} 4020 630 0 0 {name=l102 sig_type=std_logic lab=sign_drv_n2}
C {lab_pin.sym} 3980 600 0 0 {name=l103 sig_type=std_logic lab=trim_drv2}
C {lab_pin.sym} 4020 600 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=Msign_drv_n2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l105 sig_type=std_logic lab=sign_drv_n2}
C {lab_pin.sym} 4420 630 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4380 600 0 0 {name=l107 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 4420 600 0 0 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 600 0 0 {name=Mdrv_n3 w=144u l=1u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 0 {name=l109 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 4820 630 0 0 {name=l110 sig_type=std_logic lab=source_drv_n3}
C {lab_pin.sym} 4780 600 0 0 {name=l111 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 4820 600 0 0 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 5200 600 0 0 {name=Rdrv_n3 w=8u l=5.5u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 570 0 0 {name=l113 sig_type=std_logic lab=source_drv_n3}
C {lab_pin.sym} 5200 630 0 0 {name=l114 sig_type=std_logic lab=mid_drv_n3}
C {sg13g2_pr/rppd.sym} 5400 600 0 0 {name=Rdrvs_n3 w=8u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 570 0 0 {name=l614 sig_type=std_logic lab=mid_drv_n3}
C {lab_pin.sym} 5400 630 0 0 {name=l615 sig_type=std_logic lab=bit_drv_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=Mbit_drv_n3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 0 {name=l115 sig_type=std_logic lab=bit_drv_n3}
C {lab_pin.sym} 5620 630 0 0 {name=l116 sig_type=std_logic lab=sign_drv_n3}
C {lab_pin.sym} 5580 600 0 0 {name=l117 sig_type=std_logic lab=trim_drv3}
C {lab_pin.sym} 5620 600 0 0 {name=l118 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 600 0 0 {name=Msign_drv_n3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 570 0 0 {name=l119 sig_type=std_logic lab=sign_drv_n3}
C {lab_pin.sym} 6020 630 0 0 {name=l120 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5980 600 0 0 {name=l121 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 6020 600 0 0 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Minv_drv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l123 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 20 870 0 0 {name=l124 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -20 900 0 0 {name=l125 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 20 900 0 0 {name=l126 sig_type=std_logic lab=vddl}
T {sign 0 trims the p arm, sign 1 the n arm} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Minv_drv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l127 sig_type=std_logic lab=drv_sign_b}
C {lab_pin.sym} 420 930 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 900 0 0 {name=l129 sig_type=std_logic lab=trim_drv4}
C {lab_pin.sym} 420 900 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Legs of the PA, p arm
------------------------------------------------------------} -400 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mpa_p0 w=6u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l131 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 20 1230 0 0 {name=l132 sig_type=std_logic lab=source_pa_p0}
C {lab_pin.sym} -20 1200 0 0 {name=l133 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 1200 0 0 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=Rpa_p0 w=1u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l135 sig_type=std_logic lab=source_pa_p0}
C {lab_pin.sym} 400 1230 0 0 {name=l136 sig_type=std_logic lab=mid_pa_p0}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=Rpas_p0 w=1u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l616 sig_type=std_logic lab=mid_pa_p0}
C {lab_pin.sym} 600 1230 0 0 {name=l617 sig_type=std_logic lab=bit_pa_p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mbit_pa_p0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l137 sig_type=std_logic lab=bit_pa_p0}
C {lab_pin.sym} 820 1230 0 0 {name=l138 sig_type=std_logic lab=sign_pa_p0}
C {lab_pin.sym} 780 1200 0 0 {name=l139 sig_type=std_logic lab=trim_pa0}
C {lab_pin.sym} 820 1200 0 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Msign_pa_p0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 sig_type=std_logic lab=sign_pa_p0}
C {lab_pin.sym} 1220 1230 0 0 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 1200 0 0 {name=l143 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 sig_type=std_logic lab=gnd}
T {unit 15.6 kohm, 0.72 of it rhigh: 2.6% of a
PA arm, 1.8% on ss, where code 15 spans
3.8 sigma of the spread} 440 1106 0 0 0.2 0.2 {}
T {6 um a unit, near the diode's
density} 40 1076 0 0 0.2 0.2 {}
T {switches at the foot, where 1.2 V
gates drive them hard. Width
follows the weight, so each leg
keeps the same small share of Ron} 840 1064 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=Mpa_p1 w=12u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l145 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 1620 1230 0 0 {name=l146 sig_type=std_logic lab=source_pa_p1}
C {lab_pin.sym} 1580 1200 0 0 {name=l147 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1620 1200 0 0 {name=l148 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2000 1200 0 0 {name=Rpa_p1 w=2u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l149 sig_type=std_logic lab=source_pa_p1}
C {lab_pin.sym} 2000 1230 0 0 {name=l150 sig_type=std_logic lab=mid_pa_p1}
C {sg13g2_pr/rppd.sym} 2200 1200 0 0 {name=Rpas_p1 w=2u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l618 sig_type=std_logic lab=mid_pa_p1}
C {lab_pin.sym} 2200 1230 0 0 {name=l619 sig_type=std_logic lab=bit_pa_p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=Mbit_pa_p1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l151 sig_type=std_logic lab=bit_pa_p1}
C {lab_pin.sym} 2420 1230 0 0 {name=l152 sig_type=std_logic lab=sign_pa_p1}
C {lab_pin.sym} 2380 1200 0 0 {name=l153 sig_type=std_logic lab=trim_pa1}
C {lab_pin.sym} 2420 1200 0 0 {name=l154 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=Msign_pa_p1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l155 sig_type=std_logic lab=sign_pa_p1}
C {lab_pin.sym} 2820 1230 0 0 {name=l156 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 1200 0 0 {name=l157 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 2820 1200 0 0 {name=l158 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=Mpa_p2 w=24u l=1u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 0 {name=l159 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 3220 1230 0 0 {name=l160 sig_type=std_logic lab=source_pa_p2}
C {lab_pin.sym} 3180 1200 0 0 {name=l161 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3220 1200 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 3600 1200 0 0 {name=Rpa_p2 w=4u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1170 0 0 {name=l163 sig_type=std_logic lab=source_pa_p2}
C {lab_pin.sym} 3600 1230 0 0 {name=l164 sig_type=std_logic lab=mid_pa_p2}
C {sg13g2_pr/rppd.sym} 3800 1200 0 0 {name=Rpas_p2 w=4u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1170 0 0 {name=l620 sig_type=std_logic lab=mid_pa_p2}
C {lab_pin.sym} 3800 1230 0 0 {name=l621 sig_type=std_logic lab=bit_pa_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=Mbit_pa_p2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 0 {name=l165 sig_type=std_logic lab=bit_pa_p2}
C {lab_pin.sym} 4020 1230 0 0 {name=l166 sig_type=std_logic lab=sign_pa_p2}
C {lab_pin.sym} 3980 1200 0 0 {name=l167 sig_type=std_logic lab=trim_pa2}
C {lab_pin.sym} 4020 1200 0 0 {name=l168 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1200 0 0 {name=Msign_pa_p2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 0 {name=l169 sig_type=std_logic lab=sign_pa_p2}
C {lab_pin.sym} 4420 1230 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4380 1200 0 0 {name=l171 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 4420 1200 0 0 {name=l172 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1200 0 0 {name=Mpa_p3 w=48u l=1u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 0 {name=l173 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 4820 1230 0 0 {name=l174 sig_type=std_logic lab=source_pa_p3}
C {lab_pin.sym} 4780 1200 0 0 {name=l175 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 4820 1200 0 0 {name=l176 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 5200 1200 0 0 {name=Rpa_p3 w=8u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 1170 0 0 {name=l177 sig_type=std_logic lab=source_pa_p3}
C {lab_pin.sym} 5200 1230 0 0 {name=l178 sig_type=std_logic lab=mid_pa_p3}
C {sg13g2_pr/rppd.sym} 5400 1200 0 0 {name=Rpas_p3 w=8u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 1170 0 0 {name=l622 sig_type=std_logic lab=mid_pa_p3}
C {lab_pin.sym} 5400 1230 0 0 {name=l623 sig_type=std_logic lab=bit_pa_p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1200 0 0 {name=Mbit_pa_p3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1170 0 0 {name=l179 sig_type=std_logic lab=bit_pa_p3}
C {lab_pin.sym} 5620 1230 0 0 {name=l180 sig_type=std_logic lab=sign_pa_p3}
C {lab_pin.sym} 5580 1200 0 0 {name=l181 sig_type=std_logic lab=trim_pa3}
C {lab_pin.sym} 5620 1200 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1200 0 0 {name=Msign_pa_p3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1170 0 0 {name=l183 sig_type=std_logic lab=sign_pa_p3}
C {lab_pin.sym} 6020 1230 0 0 {name=l184 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5980 1200 0 0 {name=l185 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 6020 1200 0 0 {name=l186 sig_type=std_logic lab=gnd}
T {------------------------------------------------------------
Legs of the PA, n arm
------------------------------------------------------------} -400 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mpa_n0 w=6u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l187 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 20 1530 0 0 {name=l188 sig_type=std_logic lab=source_pa_n0}
C {lab_pin.sym} -20 1500 0 0 {name=l189 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 1500 0 0 {name=l190 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 1500 0 0 {name=Rpa_n0 w=1u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l191 sig_type=std_logic lab=source_pa_n0}
C {lab_pin.sym} 400 1530 0 0 {name=l192 sig_type=std_logic lab=mid_pa_n0}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=Rpas_n0 w=1u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l624 sig_type=std_logic lab=mid_pa_n0}
C {lab_pin.sym} 600 1530 0 0 {name=l625 sig_type=std_logic lab=bit_pa_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mbit_pa_n0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l193 sig_type=std_logic lab=bit_pa_n0}
C {lab_pin.sym} 820 1530 0 0 {name=l194 sig_type=std_logic lab=sign_pa_n0}
C {lab_pin.sym} 780 1500 0 0 {name=l195 sig_type=std_logic lab=trim_pa0}
C {lab_pin.sym} 820 1500 0 0 {name=l196 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Msign_pa_n0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l197 sig_type=std_logic lab=sign_pa_n0}
C {lab_pin.sym} 1220 1530 0 0 {name=l198 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 1500 0 0 {name=l199 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 1220 1500 0 0 {name=l200 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=Mpa_n1 w=12u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l201 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 1620 1530 0 0 {name=l202 sig_type=std_logic lab=source_pa_n1}
C {lab_pin.sym} 1580 1500 0 0 {name=l203 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1620 1500 0 0 {name=l204 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 2000 1500 0 0 {name=Rpa_n1 w=2u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l205 sig_type=std_logic lab=source_pa_n1}
C {lab_pin.sym} 2000 1530 0 0 {name=l206 sig_type=std_logic lab=mid_pa_n1}
C {sg13g2_pr/rppd.sym} 2200 1500 0 0 {name=Rpas_n1 w=2u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1470 0 0 {name=l626 sig_type=std_logic lab=mid_pa_n1}
C {lab_pin.sym} 2200 1530 0 0 {name=l627 sig_type=std_logic lab=bit_pa_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=Mbit_pa_n1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l207 sig_type=std_logic lab=bit_pa_n1}
C {lab_pin.sym} 2420 1530 0 0 {name=l208 sig_type=std_logic lab=sign_pa_n1}
C {lab_pin.sym} 2380 1500 0 0 {name=l209 sig_type=std_logic lab=trim_pa1}
C {lab_pin.sym} 2420 1500 0 0 {name=l210 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=Msign_pa_n1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l211 sig_type=std_logic lab=sign_pa_n1}
C {lab_pin.sym} 2820 1530 0 0 {name=l212 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 1500 0 0 {name=l213 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 2820 1500 0 0 {name=l214 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1500 0 0 {name=Mpa_n2 w=24u l=1u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 0 {name=l215 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 3220 1530 0 0 {name=l216 sig_type=std_logic lab=source_pa_n2}
C {lab_pin.sym} 3180 1500 0 0 {name=l217 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 3220 1500 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 3600 1500 0 0 {name=Rpa_n2 w=4u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1470 0 0 {name=l219 sig_type=std_logic lab=source_pa_n2}
C {lab_pin.sym} 3600 1530 0 0 {name=l220 sig_type=std_logic lab=mid_pa_n2}
C {sg13g2_pr/rppd.sym} 3800 1500 0 0 {name=Rpas_n2 w=4u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1470 0 0 {name=l628 sig_type=std_logic lab=mid_pa_n2}
C {lab_pin.sym} 3800 1530 0 0 {name=l629 sig_type=std_logic lab=bit_pa_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1500 0 0 {name=Mbit_pa_n2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1470 0 0 {name=l221 sig_type=std_logic lab=bit_pa_n2}
C {lab_pin.sym} 4020 1530 0 0 {name=l222 sig_type=std_logic lab=sign_pa_n2}
C {lab_pin.sym} 3980 1500 0 0 {name=l223 sig_type=std_logic lab=trim_pa2}
C {lab_pin.sym} 4020 1500 0 0 {name=l224 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1500 0 0 {name=Msign_pa_n2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1470 0 0 {name=l225 sig_type=std_logic lab=sign_pa_n2}
C {lab_pin.sym} 4420 1530 0 0 {name=l226 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4380 1500 0 0 {name=l227 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 4420 1500 0 0 {name=l228 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1500 0 0 {name=Mpa_n3 w=48u l=1u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1470 0 0 {name=l229 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 4820 1530 0 0 {name=l230 sig_type=std_logic lab=source_pa_n3}
C {lab_pin.sym} 4780 1500 0 0 {name=l231 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 4820 1500 0 0 {name=l232 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 5200 1500 0 0 {name=Rpa_n3 w=8u l=8.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 1470 0 0 {name=l233 sig_type=std_logic lab=source_pa_n3}
C {lab_pin.sym} 5200 1530 0 0 {name=l234 sig_type=std_logic lab=mid_pa_n3}
C {sg13g2_pr/rppd.sym} 5400 1500 0 0 {name=Rpas_n3 w=8u l=16.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 1470 0 0 {name=l630 sig_type=std_logic lab=mid_pa_n3}
C {lab_pin.sym} 5400 1530 0 0 {name=l631 sig_type=std_logic lab=bit_pa_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1500 0 0 {name=Mbit_pa_n3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1470 0 0 {name=l235 sig_type=std_logic lab=bit_pa_n3}
C {lab_pin.sym} 5620 1530 0 0 {name=l236 sig_type=std_logic lab=sign_pa_n3}
C {lab_pin.sym} 5580 1500 0 0 {name=l237 sig_type=std_logic lab=trim_pa3}
C {lab_pin.sym} 5620 1500 0 0 {name=l238 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1500 0 0 {name=Msign_pa_n3 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1470 0 0 {name=l239 sig_type=std_logic lab=sign_pa_n3}
C {lab_pin.sym} 6020 1530 0 0 {name=l240 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5980 1500 0 0 {name=l241 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 6020 1500 0 0 {name=l242 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Minv_pa_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l243 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 20 1770 0 0 {name=l244 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -20 1800 0 0 {name=l245 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 20 1800 0 0 {name=l246 sig_type=std_logic lab=vddl}
T {sign 0 trims the p arm, sign 1 the n arm} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=Minv_pa_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l247 sig_type=std_logic lab=pa_sign_b}
C {lab_pin.sym} 420 1830 0 0 {name=l248 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 1800 0 0 {name=l249 sig_type=std_logic lab=trim_pa4}
C {lab_pin.sym} 420 1800 0 0 {name=l250 sig_type=std_logic lab=gnd}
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
