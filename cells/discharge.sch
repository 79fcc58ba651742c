v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {w 0.3u l 2u: about 85 kOhm at typical and 105 kOhm at slow_cold for small VDS,
3.5 uA at 3 V, so 100 pF falls in about 0.1 ms; l over 0.6u for 3.3 V drain to gate} 100 -60 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=ENB}
C {iopin.sym} -200 0 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -60 0 0 {name=M1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -90 0 0 {name=p4 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 40 -60 0 0 {name=p5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 -30 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -60 0 0 {name=p7 sig_type=std_logic lab=VSS}
