v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five equal rhigh units, TAP one unit up. CTOP and CBOT hold the fast ratio at 1/5.} -300 -420 0 0 0.3 0.3 {}
T {estimate: wire loads until the cell is drawn} 400 330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R1 w=0.5e-6 l=36.44e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=n1}
T {1.2 MOhm in the kit model, 10 legs of 36.44 um,
0.53 uA at 3.15 V for the five} 60 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=R2 w=0.5e-6 l=36.44e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l4 sig_type=std_logic lab=n2}
T {unit, equal to R1} 60 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R3 w=0.5e-6 l=36.44e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 30 0 1 {name=l6 sig_type=std_logic lab=n3}
T {unit, equal to R1} 60 0 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 150 0 0 {name=R4 w=0.5e-6 l=36.44e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l7 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 180 0 1 {name=l8 sig_type=std_logic lab=TAP}
T {unit, equal to R1} 60 150 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R5 w=0.5e-6 l=36.44e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 330 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {unit, equal to R1} 60 300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=CTOP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l11 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -250 30 0 0 {name=l12 sig_type=std_logic lab=TAP}
T {0.60 pF, one quarter of the TAP capacitance
to VSS, dominates the rhigh body} -600 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -250 300 0 0 {name=CBOT model=cap_cmim w=39.56e-6 l=39.56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 270 0 0 {name=l13 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -250 330 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {2.35 pF, with the comparator gate, the rhigh body
and the wire load 4 times CTOP (AC ratio 0.2000)} -650 240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CREF model=cap_cmim w=44.66e-6 l=44.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {3.00 pF, equal to CTOP, CBOT and the rhigh body on TAP,
so the comparator kicks both inputs alike} 460 120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 420 0 0 {name=CWTAP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 390 0 1 {name=l17 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 420 0 0 {name=CWREF model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 550 390 0 1 {name=l19 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 550 450 0 1 {name=l20 sig_type=std_logic lab=VSS}
