v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp.sch    Enable buffers, reference gates and bias clamps} -400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpd_p w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {pd = not en_bias} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=Mpd_n w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Mon_p w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=Mon_n w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mpdcas_pa w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {pdcas = not (en_bias and en_cas)} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 300 0 0 {name=Mpdcas_pc w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 270 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 300 0 0 {name=l22 sig_type=std_logic lab=en_cas}
C {lab_pin.sym} 380 330 0 1 {name=l23 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 380 300 0 1 {name=l24 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=Mpdcas_na w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 270 0 1 {name=l25 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 700 300 0 0 {name=l26 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 740 330 0 1 {name=l27 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 740 300 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=Mpdcas_nc w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1100 270 0 1 {name=l29 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1060 300 0 0 {name=l30 sig_type=std_logic lab=en_cas}
C {lab_pin.sym} 1100 330 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 300 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 300 0 0 {name=Mcason_p w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1460 270 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 300 0 0 {name=l34 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 1460 330 0 1 {name=l35 sig_type=std_logic lab=cas_on}
C {lab_pin.sym} 1460 300 0 1 {name=l36 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=Mcason_n w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=cas_on}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mgate_ref w=100u l=0.45u ng=10 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=ref_ground}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=soft_on}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {reference gate, 450 uA at 7 mV} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 760 0 0 {name=Rsoft w=0.5u l=19.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 730 0 0 {name=l93 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} -200 790 0 0 {name=l94 sig_type=std_logic lab=soft_on}
T {50 kohm into the gate: ref_ground closes
over a few ns, so the NMOS mirrors, whose
gates start at vcc with iref, do not slam
on and saturate Qfeedc} -160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=Moff_mirror w=4u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 570 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 600 0 0 {name=l46 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 380 630 0 1 {name=l47 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 380 600 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {holds the PMOS mirror off} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mclamp_follow_drv_p w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=follow_drv_p}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {helper base, never left open} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 900 0 0 {name=Mclamp_vb_drv_p w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 870 0 1 {name=l53 sig_type=std_logic lab=vb_drv_p}
C {lab_pin.sym} 340 900 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 930 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 900 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {bias line} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=Mclamp_follow_drv_n w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 870 0 1 {name=l57 sig_type=std_logic lab=follow_drv_n}
C {lab_pin.sym} 700 900 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 930 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 900 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 900 0 0 {name=Mclamp_vb_drv_n w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1100 870 0 1 {name=l61 sig_type=std_logic lab=vb_drv_n}
C {lab_pin.sym} 1060 900 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 930 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 900 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 900 0 0 {name=Mclamp_follow_pa_p w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1460 870 0 1 {name=l65 sig_type=std_logic lab=follow_pa_p}
C {lab_pin.sym} 1420 900 0 0 {name=l66 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1460 930 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1460 900 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=Mclamp_vb_pa_p w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1820 870 0 1 {name=l69 sig_type=std_logic lab=vb_pa_p}
C {lab_pin.sym} 1780 900 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 930 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 900 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 900 0 0 {name=Mclamp_follow_pa_n w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2180 870 0 1 {name=l73 sig_type=std_logic lab=follow_pa_n}
C {lab_pin.sym} 2140 900 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2180 930 0 1 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2180 900 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 900 0 0 {name=Mclamp_vb_pa_n w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2540 870 0 1 {name=l77 sig_type=std_logic lab=vb_pa_n}
C {lab_pin.sym} 2500 900 0 0 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2540 930 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2540 900 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mclamp_vcas_drv w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=vcas_drv}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {cascode line} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1200 0 0 {name=Mclamp_vcas_pa w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 380 1170 0 1 {name=l85 sig_type=std_logic lab=vcas_pa}
C {lab_pin.sym} 340 1200 0 0 {name=l86 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 380 1230 0 1 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 1200 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=Mclamp_vhelp_pa w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 740 1170 0 1 {name=l89 sig_type=std_logic lab=vhelp_pa}
C {lab_pin.sym} 700 1200 0 0 {name=l90 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 1230 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 1200 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {helper line, held with the bias lines} 760 1130 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en_bias}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=en_cas}
C {opin.sym} -400 -340 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -310 0 0 {name=p4 lab=pdcas}
C {opin.sym} -400 -280 0 0 {name=p5 lab=cas_on}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vb_drv_p}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vb_drv_n}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vb_pa_p}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vb_pa_n}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vcas_drv}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vcas_pa}
C {iopin.sym} -400 -85 0 0 {name=p20 lab=vhelp_pa}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=follow_drv_p}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=follow_drv_n}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=follow_pa_p}
C {iopin.sym} -400 20 0 0 {name=p15 lab=follow_pa_n}
C {iopin.sym} -400 50 0 0 {name=p16 lab=mirror_gate}
C {iopin.sym} -400 80 0 0 {name=p17 lab=ref_ground}
C {iopin.sym} -400 110 0 0 {name=p18 lab=vcc}
C {iopin.sym} -400 140 0 0 {name=p19 lab=gnd}
