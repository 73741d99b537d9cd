v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_shifter.sch    1.2 V to 2.5 V enable level shifter
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Minv_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=in_b}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {2u/1u: sharp edges into the 4u HV gates at 1.08 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Minv_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 20 280 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} -20 250 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=gnd}
T {1u: pairs with Minv_p} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mbuf_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=in_buf}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=in_b}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vddl}
T {second inverter gives in_buf the delay of in_b} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=Mbuf_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 220 0 1 {name=l13 lab=in_buf}
C {lab_pin.sym} 520 280 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 480 250 0 0 {name=l15 lab=in_b}
C {lab_pin.sym} 520 250 0 1 {name=l16 lab=gnd}
T {1u: pairs with Mbuf_p} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=Mlatch_pb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=shifted_b}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=shifted}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vcc}
T {0.6u/0.45u: weak enough for Mpull_b at ss, -40 C, 1.08 V gate} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Mlatch_p
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=shifted}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vcc}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=shifted_b}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vcc}
T {as Mlatch_pb} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=Mpull_b
l=0.45u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 220 0 1 {name=l25 lab=shifted_b}
C {lab_pin.sym} 1020 280 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 980 250 0 0 {name=l27 lab=in_buf}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=gnd}
T {4u: 0.3 V overdrive at slow, delay under 0.8 ns} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=Mpull
l=0.45u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 220 0 1 {name=l29 lab=shifted}
C {lab_pin.sym} 1520 280 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 1480 250 0 0 {name=l31 lab=in_b}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=gnd}
T {as Mpull_b} 1560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mdetect_diode
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 1 {name=l33 lab=detect}
C {lab_pin.sym} 2020 -30 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} 1980 0 0 0 {name=l35 lab=detect}
C {lab_pin.sym} 2020 0 0 1 {name=l36 lab=vcc}
T {diode: two thresholds keep the stack off at vcc - vddl = 1.3 V} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=Mdetect_p
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 280 0 1 {name=l37 lab=vddl_lost}
C {lab_pin.sym} 2020 220 0 1 {name=l38 lab=detect}
C {lab_pin.sym} 1980 250 0 0 {name=l39 lab=vddl}
C {lab_pin.sym} 2020 250 0 1 {name=l40 lab=vcc}
T {5u long: about 25 nA at ff, 125 C, vddl 1.08 V} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=Mdetect_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 470 0 1 {name=l41 lab=vddl_lost}
C {lab_pin.sym} 2020 530 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} 1980 500 0 0 {name=l43 lab=vddl}
C {lab_pin.sym} 2020 500 0 1 {name=l44 lab=gnd}
T {holds vddl_lost low while vddl is up} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=Mforce_low
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 1 {name=l45 lab=shifted}
C {lab_pin.sym} 1520 530 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 1480 500 0 0 {name=l47 lab=vddl_lost}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=gnd}
T {1u: overpowers Mlatch_p with vddl_lost near vcc - 0.9 V} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=Mout_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 30 0 1 {name=l49 lab=out}
C {lab_pin.sym} 2520 -30 0 1 {name=l50 lab=vcc}
C {lab_pin.sym} 2480 0 0 0 {name=l51 lab=shifted_b}
C {lab_pin.sym} 2520 0 0 1 {name=l52 lab=vcc}
T {2u/1u: drives the clamp enable buffers and 10 fF of route} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 250 0 0 {name=Mout_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 220 0 1 {name=l53 lab=out}
C {lab_pin.sym} 2520 280 0 1 {name=l54 lab=gnd}
C {lab_pin.sym} 2480 250 0 0 {name=l55 lab=shifted_b}
C {lab_pin.sym} 2520 250 0 1 {name=l56 lab=gnd}
T {1u: pairs with Mout_p} 2560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=Moutb_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 30 0 1 {name=l57 lab=outb}
C {lab_pin.sym} 3020 -30 0 1 {name=l58 lab=vcc}
C {lab_pin.sym} 2980 0 0 0 {name=l59 lab=shifted}
C {lab_pin.sym} 3020 0 0 1 {name=l60 lab=vcc}
T {as Mout_p} 3060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 250 0 0 {name=Moutb_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 220 0 1 {name=l61 lab=outb}
C {lab_pin.sym} 3020 280 0 1 {name=l62 lab=gnd}
C {lab_pin.sym} 2980 250 0 0 {name=l63 lab=shifted}
C {lab_pin.sym} 3020 250 0 1 {name=l64 lab=gnd}
T {as Mout_n} 3060 190 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vcc}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vddl}
C {iopin.sym} -300 0 0 0 {name=p6 lab=gnd}
T {vddl_lost rises when vddl is absent and pulls shifted low (out low, outb high)} 1940 -180 0 0 0.2 0.2 {}
