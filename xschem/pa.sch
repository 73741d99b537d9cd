v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pa.sch    PA cascode with its reference devices
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qcbp1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 0 {name=Qcbp2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1800 160 0 0 {name=Qcep1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1960 160 0 0 {name=Qcep2 model=npn13G2 spiceprefix=X Nx=8}
N 1820 -30 1820 -60 {}
N 1980 -30 1980 -60 {}
N 1820 -60 1980 -60 {}
N 1980 -60 2060 -60 {}
C {lab_pin.sym} 2060 -60 0 1 {name=l1 sig_type=std_logic lab=out_p}
N 1820 30 1820 80 {}
N 1820 80 1820 130 {}
N 1980 30 1980 80 {}
N 1980 80 1980 130 {}
N 1820 80 1980 80 {}
C {lab_wire.sym} 1900 80 0 0 {name=l2 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1820 0 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 160 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 160 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 0 0 0 {name=l7 sig_type=std_logic lab=cb_p}
C {lab_pin.sym} 1940 0 0 0 {name=l8 sig_type=std_logic lab=cb_lower_p}
N 1820 190 1820 220 {}
C {lab_pin.sym} 1820 220 0 1 {name=l9 sig_type=std_logic lab=emitter_p}
N 1980 190 1980 220 {}
C {lab_pin.sym} 1980 220 0 1 {name=l10 sig_type=std_logic lab=emitter_p}
N 1940 160 1900 160 {}
N 1900 160 1900 260 {}
N 1900 260 1720 260 {}
N 1780 160 1720 160 {}
N 1720 160 1720 260 {}
N 1720 160 1600 160 {}
C {lab_pin.sym} 1600 160 0 0 {name=l11 sig_type=std_logic lab=in_p}
T {2 x Nx=8 stacked, about 1 mA an emitter at
17 mA, near peak fT} 2020 -130 0 0 0.2 0.2 {}
T {CB as CE: vcas of 1.7 V holds the internal Vcb
at 0.85 V or less} 2020 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=Rbp1 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1100 370 1100 340 {}
N 1100 430 1100 460 {}
C {sg13g2_pr/rppd.sym} 1160 400 0 0 {name=Rbp2 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1160 370 1160 340 {}
N 1160 430 1160 460 {}
C {sg13g2_pr/rppd.sym} 1220 400 0 0 {name=Rbp3 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1220 370 1220 340 {}
N 1220 430 1220 460 {}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=Rbp4 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1280 370 1280 340 {}
N 1280 430 1280 460 {}
C {sg13g2_pr/rppd.sym} 1340 400 0 0 {name=Rbp5 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1340 370 1340 340 {}
N 1340 430 1340 460 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=Rbp6 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1400 370 1400 340 {}
N 1400 430 1400 460 {}
C {sg13g2_pr/rppd.sym} 1460 400 0 0 {name=Rbp7 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1460 370 1460 340 {}
N 1460 430 1460 460 {}
C {sg13g2_pr/rppd.sym} 1520 400 0 0 {name=Rbp8 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1520 370 1520 340 {}
N 1520 430 1520 460 {}
N 1100 460 1160 460 {}
N 1160 460 1220 460 {}
N 1220 460 1280 460 {}
N 1280 460 1340 460 {}
N 1340 460 1400 460 {}
N 1400 460 1460 460 {}
N 1460 460 1520 460 {}
N 1520 460 1720 460 {}
N 1720 260 1720 460 {}
T {R_B: 8 rppd units in parallel, 800 ohm,
gm R_B / beta near 1 at 17 mA} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 520 0 0 {name=Mclampp w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 460 1720 490 {}
C {lab_pin.sym} 1680 520 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 550 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1720 520 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {base clamp, holds a few mV} 1740 560 0 0 0.2 0.2 {}
N 1000 340 1100 340 {}
N 1100 340 1160 340 {}
N 1160 340 1220 340 {}
N 1220 340 1280 340 {}
N 1280 340 1340 340 {}
N 1340 340 1400 340 {}
N 1400 340 1460 340 {}
N 1460 340 1520 340 {}
N 1000 340 940 340 {}
C {lab_pin.sym} 940 340 0 0 {name=l15 sig_type=std_logic lab=vb_p}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=Rfilt_pa_p w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 280 1000 340 {}
C {sg13g2_pr/npn13G2.sym} 980 100 0 0 {name=Qhelp_pa_p Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l16 sig_type=std_logic lab=vhelp}
C {lab_pin.sym} 1000 100 0 1 {name=l17 sig_type=std_logic lab=gnd}
N 1000 130 1000 180 {}
N 1000 180 1000 220 {}
T {100 ohm, the trim drop} 1020 220 0 0 0.2 0.2 {}
T {beta helper inside the loop, collector
on its own quiet line} 1020 30 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 180 0 0 {name=l18 sig_type=std_logic lab=sense_p}
C {sg13g2_pr/rppd.sym} 900 180 1 0 {name=Rbase_pa_p1 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 180 930 180 {}
C {sg13g2_pr/rppd.sym} 820 180 1 0 {name=Rbase_pa_p2 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 870 180 850 180 {}
C {sg13g2_pr/rppd.sym} 740 180 1 0 {name=Rbase_pa_p3 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 790 180 770 180 {}
C {sg13g2_pr/rppd.sym} 660 180 1 0 {name=Rbase_pa_p4 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 710 180 690 180 {}
C {sg13g2_pr/rppd.sym} 580 180 1 0 {name=Rbase_pa_p5 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 630 180 610 180 {}
C {sg13g2_pr/rppd.sym} 500 180 1 0 {name=Rbase_pa_p6 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 550 180 530 180 {}
C {sg13g2_pr/rppd.sym} 420 180 1 0 {name=Rbase_pa_p7 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 470 180 450 180 {}
C {sg13g2_pr/rppd.sym} 340 180 1 0 {name=Rbase_pa_p8 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 390 180 370 180 {}
C {sg13g2_pr/rppd.sym} 260 180 1 0 {name=Rbase_pa_p9 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 310 180 290 180 {}
N 230 180 190 180 {}
N 190 180 150 180 {}
C {lab_wire.sym} 190 180 0 0 {name=l19 sig_type=std_logic lab=base_ref_p}
T {reference base resistor: 9 units of R_B in series,
72 x R_B = 64 x (R_B + Rfilt), so the Ib drops match} 180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 130 180 0 1 {name=Qref_pa_p Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 110 180 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 190 110 0 0 {name=Ccanc_pa_p w=1.9u l=1.9u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 190 80 0 0 {name=l21 sig_type=std_logic lab=vcc}
N 190 140 190 180 {}
C {sg13g2_pr/rsil.sym} 110 270 0 0 {name=Remit_pa_p w=2u l=91.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
N 110 210 110 240 {}
C {lab_pin.sym} 110 300 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 110 240 0 0 {name=l23 sig_type=std_logic lab=emit_p}
N 110 150 110 40 {}
N 960 100 930 100 {}
N 930 100 930 40 {}
N 50 40 110 40 {}
N 110 40 930 40 {}
C {lab_pin.sym} 50 40 0 0 {name=l24 sig_type=std_logic lab=follow_p}
T {Nx=1 at 250 uA beside the arms,
so it shares their temperature} -130 310 0 0 0.2 0.2 {}
T {320 ohm: sets the arm to
reference ratio, rsil tracks Vt} 150 300 0 0 0.2 0.2 {}
T {cancels the match_mid
DC block's rail feed} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2220 10 0 0 {name=Rcasp w=4u l=9.2u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -20 0 0 {name=l25 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 70 0 0 {name=Mcasp w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 70 0 0 {name=l26 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 2320 100 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2320 70 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 2440 100 0 0 {name=Cdecp1 model=cap_rfcmim w=14u l=14u wfeed=10u spiceprefix=X}
N 2440 70 2440 40 {}
N 2440 130 2440 160 {}
C {lab_pin.sym} 2410 100 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 2520 70 0 0 {name=Rdampp w=10u l=5.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 2520 130 0 0 {name=Cdampp model=cap_rfcmim w=28u l=28u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 2490 130 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2520 100 0 0 {name=l31 sig_type=std_logic lab=damp_p}
N 2220 40 2320 40 {}
N 2320 40 2440 40 {}
N 2440 40 2520 40 {}
N 2520 40 2580 40 {}
C {lab_pin.sym} 2580 40 0 1 {name=l32 sig_type=std_logic lab=cb_p}
N 2440 160 2520 160 {}
N 2520 160 2580 160 {}
C {lab_pin.sym} 2580 160 0 1 {name=l33 sig_type=std_logic lab=plate_bus}
C {sg13g2_pr/cap_rfcmim.sym} 2680 100 0 0 {name=Cdecp2 model=cap_rfcmim w=14u l=14u wfeed=10u spiceprefix=X}
N 2680 70 2680 40 {}
N 2680 130 2680 160 {}
C {lab_pin.sym} 2650 100 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 2760 70 0 0 {name=Rdamp_lower_p w=10u l=5.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 2760 130 0 0 {name=Cdamp_lower_p model=cap_rfcmim w=28u l=28u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 2730 130 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2760 100 0 0 {name=l36 sig_type=std_logic lab=damp_lower_p}
N 2680 40 2760 40 {}
N 2760 40 2840 40 {}
C {lab_pin.sym} 2840 40 0 1 {name=l92 sig_type=std_logic lab=cb_lower_p}
N 2680 160 2760 160 {}
N 2760 160 2840 160 {}
C {lab_pin.sym} 2840 160 0 1 {name=l93 sig_type=std_logic lab=plate_bus_lower}
T {18 ohm: keeps the vcas line off the plates,
4 um wide for its RF current} 2260 -80 0 0 0.2 0.2 {}
T {cascode
clamp} 2360 100 0 0 0.2 0.2 {}
T {0.29 pF plate at each CB device, 8.3 pH with its 10 um
feed, self-resonant near 100 GHz, so the base stays
capacitive in band} 2440 190 0 0 0.2 0.2 {}
T {5 ohm with 1.2 pF at each CB device: damps the strap,
riser and plate resonances, 10 um wide for the RF current} 2600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 800 0 0 {name=Qcbn1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1960 800 0 0 {name=Qcbn2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1800 960 0 0 {name=Qcen1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1960 960 0 0 {name=Qcen2 model=npn13G2 spiceprefix=X Nx=8}
N 1820 770 1820 740 {}
N 1980 770 1980 740 {}
N 1820 740 1980 740 {}
N 1980 740 2060 740 {}
C {lab_pin.sym} 2060 740 0 1 {name=l37 sig_type=std_logic lab=out_n}
N 1820 830 1820 880 {}
N 1820 880 1820 930 {}
N 1980 830 1980 880 {}
N 1980 880 1980 930 {}
N 1820 880 1980 880 {}
C {lab_wire.sym} 1900 880 0 0 {name=l38 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1820 800 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 800 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 960 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 960 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 800 0 0 {name=l43 sig_type=std_logic lab=cb_n}
C {lab_pin.sym} 1940 800 0 0 {name=l44 sig_type=std_logic lab=cb_lower_n}
N 1820 990 1820 1020 {}
C {lab_pin.sym} 1820 1020 0 1 {name=l45 sig_type=std_logic lab=emitter_n}
N 1980 990 1980 1020 {}
C {lab_pin.sym} 1980 1020 0 1 {name=l46 sig_type=std_logic lab=emitter_n}
N 1940 960 1900 960 {}
N 1900 960 1900 1060 {}
N 1900 1060 1720 1060 {}
N 1780 960 1720 960 {}
N 1720 960 1720 1060 {}
N 1720 960 1600 960 {}
C {lab_pin.sym} 1600 960 0 0 {name=l47 sig_type=std_logic lab=in_n}
C {sg13g2_pr/rppd.sym} 1100 1200 0 0 {name=Rbn1 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1100 1170 1100 1140 {}
N 1100 1230 1100 1260 {}
C {sg13g2_pr/rppd.sym} 1160 1200 0 0 {name=Rbn2 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1160 1170 1160 1140 {}
N 1160 1230 1160 1260 {}
C {sg13g2_pr/rppd.sym} 1220 1200 0 0 {name=Rbn3 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1220 1170 1220 1140 {}
N 1220 1230 1220 1260 {}
C {sg13g2_pr/rppd.sym} 1280 1200 0 0 {name=Rbn4 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1280 1170 1280 1140 {}
N 1280 1230 1280 1260 {}
C {sg13g2_pr/rppd.sym} 1340 1200 0 0 {name=Rbn5 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1340 1170 1340 1140 {}
N 1340 1230 1340 1260 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=Rbn6 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1400 1170 1400 1140 {}
N 1400 1230 1400 1260 {}
C {sg13g2_pr/rppd.sym} 1460 1200 0 0 {name=Rbn7 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1460 1170 1460 1140 {}
N 1460 1230 1460 1260 {}
C {sg13g2_pr/rppd.sym} 1520 1200 0 0 {name=Rbn8 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1520 1170 1520 1140 {}
N 1520 1230 1520 1260 {}
N 1100 1260 1160 1260 {}
N 1160 1260 1220 1260 {}
N 1220 1260 1280 1260 {}
N 1280 1260 1340 1260 {}
N 1340 1260 1400 1260 {}
N 1400 1260 1460 1260 {}
N 1460 1260 1520 1260 {}
N 1520 1260 1720 1260 {}
N 1720 1060 1720 1260 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1320 0 0 {name=Mclampn w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 1260 1720 1290 {}
C {lab_pin.sym} 1680 1320 0 0 {name=l48 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 1350 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1720 1320 0 1 {name=l50 sig_type=std_logic lab=gnd}
N 1000 1140 1100 1140 {}
N 1100 1140 1160 1140 {}
N 1160 1140 1220 1140 {}
N 1220 1140 1280 1140 {}
N 1280 1140 1340 1140 {}
N 1340 1140 1400 1140 {}
N 1400 1140 1460 1140 {}
N 1460 1140 1520 1140 {}
N 1000 1140 940 1140 {}
C {lab_pin.sym} 940 1140 0 0 {name=l51 sig_type=std_logic lab=vb_n}
C {sg13g2_pr/rppd.sym} 1000 1050 0 0 {name=Rfilt_pa_n w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 1080 1000 1140 {}
C {sg13g2_pr/npn13G2.sym} 980 900 0 0 {name=Qhelp_pa_n Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l52 sig_type=std_logic lab=vhelp}
C {lab_pin.sym} 1000 900 0 1 {name=l53 sig_type=std_logic lab=gnd}
N 1000 930 1000 980 {}
N 1000 980 1000 1020 {}
C {lab_wire.sym} 1000 980 0 0 {name=l54 sig_type=std_logic lab=sense_n}
C {sg13g2_pr/rppd.sym} 900 980 1 0 {name=Rbase_pa_n1 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 980 930 980 {}
C {sg13g2_pr/rppd.sym} 820 980 1 0 {name=Rbase_pa_n2 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 870 980 850 980 {}
C {sg13g2_pr/rppd.sym} 740 980 1 0 {name=Rbase_pa_n3 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 790 980 770 980 {}
C {sg13g2_pr/rppd.sym} 660 980 1 0 {name=Rbase_pa_n4 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 710 980 690 980 {}
C {sg13g2_pr/rppd.sym} 580 980 1 0 {name=Rbase_pa_n5 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 630 980 610 980 {}
C {sg13g2_pr/rppd.sym} 500 980 1 0 {name=Rbase_pa_n6 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 550 980 530 980 {}
C {sg13g2_pr/rppd.sym} 420 980 1 0 {name=Rbase_pa_n7 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 470 980 450 980 {}
C {sg13g2_pr/rppd.sym} 340 980 1 0 {name=Rbase_pa_n8 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 390 980 370 980 {}
C {sg13g2_pr/rppd.sym} 260 980 1 0 {name=Rbase_pa_n9 w=0.5u l=12.29u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 310 980 290 980 {}
N 230 980 190 980 {}
N 190 980 150 980 {}
C {lab_wire.sym} 190 980 0 0 {name=l55 sig_type=std_logic lab=base_ref_n}
C {sg13g2_pr/npn13G2.sym} 130 980 0 1 {name=Qref_pa_n Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 110 980 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 190 910 0 0 {name=Ccanc_pa_n w=1.9u l=1.9u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 190 880 0 0 {name=l57 sig_type=std_logic lab=vcc}
N 190 940 190 980 {}
C {sg13g2_pr/rsil.sym} 110 1070 0 0 {name=Remit_pa_n w=2u l=91.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
N 110 1010 110 1040 {}
C {lab_pin.sym} 110 1100 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 110 1040 0 0 {name=l59 sig_type=std_logic lab=emit_n}
N 110 950 110 840 {}
N 960 900 930 900 {}
N 930 900 930 840 {}
N 50 840 110 840 {}
N 110 840 930 840 {}
C {lab_pin.sym} 50 840 0 0 {name=l60 sig_type=std_logic lab=follow_n}
C {sg13g2_pr/rsil.sym} 2220 810 0 0 {name=Rcasn w=4u l=9.2u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 780 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 870 0 0 {name=Mcasn w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 870 0 0 {name=l62 sig_type=std_logic lab=pdcas}
C {lab_pin.sym} 2320 900 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2320 870 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 2440 900 0 0 {name=Cdecn1 model=cap_rfcmim w=14u l=14u wfeed=10u spiceprefix=X}
N 2440 870 2440 840 {}
N 2440 930 2440 960 {}
C {lab_pin.sym} 2410 900 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 2520 870 0 0 {name=Rdampn w=10u l=5.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 2520 930 0 0 {name=Cdampn model=cap_rfcmim w=28u l=28u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 2490 930 0 0 {name=l66 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2520 900 0 0 {name=l67 sig_type=std_logic lab=damp_n}
N 2220 840 2320 840 {}
N 2320 840 2440 840 {}
N 2440 840 2520 840 {}
N 2520 840 2580 840 {}
C {lab_pin.sym} 2580 840 0 1 {name=l68 sig_type=std_logic lab=cb_n}
N 2440 960 2520 960 {}
N 2520 960 2580 960 {}
C {lab_pin.sym} 2580 960 0 1 {name=l69 sig_type=std_logic lab=plate_bus}
C {sg13g2_pr/cap_rfcmim.sym} 2680 900 0 0 {name=Cdecn2 model=cap_rfcmim w=14u l=14u wfeed=10u spiceprefix=X}
N 2680 870 2680 840 {}
N 2680 930 2680 960 {}
C {lab_pin.sym} 2650 900 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 2760 870 0 0 {name=Rdamp_lower_n w=10u l=5.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 2760 930 0 0 {name=Cdamp_lower_n model=cap_rfcmim w=28u l=28u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 2730 930 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2760 900 0 0 {name=l72 sig_type=std_logic lab=damp_lower_n}
N 2680 840 2760 840 {}
N 2760 840 2840 840 {}
C {lab_pin.sym} 2840 840 0 1 {name=l95 sig_type=std_logic lab=cb_lower_n}
N 2680 960 2760 960 {}
N 2760 960 2840 960 {}
C {lab_pin.sym} 2840 960 0 1 {name=l96 sig_type=std_logic lab=plate_bus_lower}
C {sg13g2_pr/rsil.sym} 2960 560 0 0 {name=Rplate w=5u l=5.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 530 0 0 {name=l80 sig_type=std_logic lab=plate_bus}
C {lab_pin.sym} 2960 590 0 0 {name=l81 sig_type=std_logic lab=plate_gnd}
C {sg13g2_pr/rsil.sym} 2960 640 0 0 {name=Rplate_lower w=5u l=5.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 610 0 0 {name=l98 sig_type=std_logic lab=plate_bus_lower}
C {lab_pin.sym} 2960 670 0 0 {name=l99 sig_type=std_logic lab=plate_gnd_lower}
T {10 ohm in each plate group's return, 5 ohm together:
carries only common-mode current, and damps the plates'
inductance that drove the common-mode output resistance negative} 3000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2960 720 0 0 {name=Rbridge w=2.5u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 690 0 0 {name=l82 sig_type=std_logic lab=cb_p}
C {lab_pin.sym} 2960 750 0 0 {name=l83 sig_type=std_logic lab=cb_n}
C {sg13g2_pr/rsil.sym} 2960 800 0 0 {name=Rbridge_lower w=2.5u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 770 0 0 {name=l100 sig_type=std_logic lab=cb_lower_p}
C {lab_pin.sym} 2960 830 0 0 {name=l101 sig_type=std_logic lab=cb_lower_n}
T {5 ohm across the CB bases of each group: damps the
differential base, inductive above 100 GHz through the
strap, riser and plates} 3000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 420 0 0 {name=Cneut_p w=2.78u l=2.78u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2120 390 0 0 {name=l84 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2120 450 0 0 {name=l85 sig_type=std_logic lab=mid_n}
C {sg13g2_pr/cap_cmim.sym} 2120 520 0 0 {name=Cneut_n w=2.78u l=2.78u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2120 490 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2120 550 0 0 {name=l87 sig_type=std_logic lab=mid_p}
T {12 fF cross-coupled: cancels the 4.4 fF out to mid
coupling of each arm's CB devices and wiring} 2160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 -60 0 0 {name=Cmiller_pa_p w=3.6u l=3.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 50 -90 0 0 {name=l88 sig_type=std_logic lab=follow_p}
C {lab_pin.sym} 50 -30 0 0 {name=l89 sig_type=std_logic lab=base_ref_p}
C {sg13g2_pr/cap_cmim.sym} 50 740 0 0 {name=Cmiller_pa_n w=3.6u l=3.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 50 710 0 0 {name=l90 sig_type=std_logic lab=follow_n}
C {lab_pin.sym} 50 770 0 0 {name=l91 sig_type=std_logic lab=base_ref_n}
T {20 fF Miller capacitor: 30 degrees of phase margin
without it, 56 at fast with it, and the arm line
recovers within a power-bench level (notes 7.16)} 90 -80 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=cb_p}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=cb_n}
C {iopin.sym} -400 -135 0 0 {name=p19 lab=cb_lower_p}
C {iopin.sym} -400 -128 0 0 {name=p20 lab=cb_lower_n}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=plate_gnd}
C {iopin.sym} -400 -105 0 0 {name=p21 lab=plate_gnd_lower}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=emitter_p}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=emitter_n}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=vb_p}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vb_n}
C {iopin.sym} -400 30 0 0 {name=p12 lab=follow_p}
C {iopin.sym} -400 60 0 0 {name=p13 lab=follow_n}
C {ipin.sym} -400 90 0 0 {name=p14 lab=vcas}
C {iopin.sym} -400 100 0 0 {name=p22 lab=vhelp}
C {ipin.sym} -400 120 0 0 {name=p15 lab=pd}
C {ipin.sym} -400 150 0 0 {name=p16 lab=pdcas}
C {iopin.sym} -400 180 0 0 {name=p17 lab=vcc}
C {iopin.sym} -400 210 0 0 {name=p18 lab=gnd}
