v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input pair, in the isolated p-well tub (body on IN)} 120 -520 0 0 0.3 0.3 {}
T {output pair, in the n-well on OUT} 720 -520 0 0 0.3 0.3 {}
T {flying and boost capacitors, MIM bottom plate (Metal5) on the drive} 120 -110 0 0 0.3 0.3 {}
T {W from the Ron and Cgg fit at slow_cold:
1.43 kOhm at k*VDD, 20.5 fF of gate;
L 0.6u since the gate sees up to 1.8 V} 240 -470 0 0 0.16 0.16 {}
T {same as the switch of A} 540 -470 0 0 0.16 0.16 {}
T {pins its gate at IN in 3 ns
(2u against 0.45p); L 0.6u} 240 -270 0 0 0.16 0.16 {}
T {same as the restore of A} 540 -270 0 0 0.16 0.16 {}
T {W 2.4x the NMOS for hole mobility:
1.82 kOhm at k*VDD, 44 fF of gate;
L 0.5u since the gate sees up to 1.8 V} 840 -470 0 0 0.16 0.16 {}
T {same as the switch of A} 1140 -470 0 0 0.16 0.16 {}
T {pins its gate at OUT;
drift is slow, 2u; L 0.5u} 840 -270 0 0 0.16 0.16 {}
T {same as the restore of A} 1140 -270 0 0 0.16 0.16 {}
T {1.8 pF, 1.93 kOhm a stage
at 40 MHz with 4 units (cap bcs)} 215 -60 0 0 0.16 0.16 {}
T {same as A} 415 -60 0 0 0.16 0.16 {}
T {0.45 pF: k = 0.935 against
28 fF of gate at cap bcs;
as tall as the flying capacitor} 615 -60 0 0 0.16 0.16 {}
T {same as A} 815 -60 0 0 0.16 0.16 {}
T {0.8 pF: k = 0.933 against
52 fF of gate at cap bcs;
as tall as the flying capacitor} 1015 -60 0 0 0.16 0.16 {}
T {same as A} 1215 -60 0 0 0.16 0.16 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -420 0 0 {name=p3 lab=A}
C {iopin.sym} -200 -380 0 0 {name=p4 lab=B}
C {ipin.sym} -200 -340 0 0 {name=p5 lab=PLA}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=PLB}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=PH1}
C {ipin.sym} -200 -220 0 0 {name=p8 lab=PH2}
C {ipin.sym} -200 -180 0 0 {name=p9 lab=PH1N}
C {ipin.sym} -200 -140 0 0 {name=p10 lab=PH2N}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=VSS}
C {iopin.sym} -200 -60 0 0 {name=p12 lab=GNA}
C {iopin.sym} -200 -20 0 0 {name=p13 lab=GNB}
C {iopin.sym} -200 20 0 0 {name=p14 lab=GPA}
C {iopin.sym} -200 60 0 0 {name=p15 lab=GPB}
C {ipin.sym} -200 140 0 0 {name=p16 lab=CLAMP}
C {iopin.sym} -200 180 0 0 {name=p17 lab=CM}
T {boosted gates as pins, so that the benches probe them by the array's own net names} -180 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MNA
l=0.6u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 2 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 220 -370 2 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -400 2 0 {name=l4 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=MNB
l=0.6u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -430 2 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 520 -370 2 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -400 2 0 {name=l8 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MRNA
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 2 0 {name=l9 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 220 -170 2 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -200 2 0 {name=l12 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MRNB
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 2 0 {name=l13 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 520 -170 2 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -200 2 0 {name=l16 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MPA
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 2 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 -400 0 0 {name=l18 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 820 -370 2 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -400 2 0 {name=l20 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MPB
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -430 2 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 -400 0 0 {name=l22 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1120 -370 2 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 1120 -400 2 0 {name=l24 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MRPA
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 2 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 -200 0 0 {name=l26 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 820 -170 2 0 {name=l27 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 820 -200 2 0 {name=l28 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MRPB
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -230 2 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 -200 0 0 {name=l30 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 1120 -170 2 0 {name=l31 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1120 -200 2 0 {name=l32 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CFA
model=cap_cmim
w=34.64e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 30 0 0 {name=l34 sig_type=std_logic lab=PLA}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CFB
model=cap_cmim
w=34.64e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l35 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 30 0 0 {name=l36 sig_type=std_logic lab=PLB}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CBNA
model=cap_cmim
w=8.65e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l37 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 600 30 0 0 {name=l38 sig_type=std_logic lab=PH1}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CBNB
model=cap_cmim
w=8.65e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l39 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 800 30 0 0 {name=l40 sig_type=std_logic lab=PH2}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CBPA
model=cap_cmim
w=15.385e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l41 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 1000 30 0 0 {name=l42 sig_type=std_logic lab=PH2N}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CBPB
model=cap_cmim
w=15.385e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1200 30 0 0 {name=l44 sig_type=std_logic lab=PH1N}
T {gate clamps, outside the tub (body on VSS)} 120 -820 0 0 0.3 0.3 {}
T {pulls GNA to VSS while CLAMP is high, so that a gate
cannot be left above IN as IN falls with EN low; gate on IN
keeps VDS near 2.2 V in regulation; 70 uA at most} 240 -770 0 0 0.16 0.16 {}
T {same as the clamp of A} 540 -770 0 0 0.16 0.16 {}
T {switches both clamps; high only while EN is low
and every NMOS phase line is low} 840 -770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -700 0 0 {name=MCA
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -730 2 0 {name=l45 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 180 -700 0 0 {name=l46 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -670 2 0 {name=l47 sig_type=std_logic lab=CM}
C {lab_pin.sym} 220 -700 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -700 0 0 {name=MCB
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -730 2 0 {name=l49 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 480 -700 0 0 {name=l50 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -670 2 0 {name=l51 sig_type=std_logic lab=CM}
C {lab_pin.sym} 520 -700 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -700 0 0 {name=MCM
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -730 2 0 {name=l53 sig_type=std_logic lab=CM}
C {lab_pin.sym} 780 -700 0 0 {name=l54 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 820 -670 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -700 2 0 {name=l56 sig_type=std_logic lab=VSS}
