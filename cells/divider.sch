v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five equal rhigh units, TAP one unit up. The MIM network divides by 5 on its own,
so the ratio holds from DC to 40 MHz with the rhigh body capacitance counted.} -300 -460 0 0 0.3 0.3 {}
T {estimate: wire loads until the cell is drawn} 1000 230 0 0 0.3 0.3 {}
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

C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=CTOP model=cap_cmim w=38.25e-6 l=38.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l11 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -250 30 0 0 {name=l12 sig_type=std_logic lab=VOUT}
T {2.20 pF, the unit of the MIM divider. Large against the 60 fF on TAP
that is not MIM (rhigh body 35 fF, comparator input 20 fF, wire 5 fF),
because cap bcs and wcs move every MIM by 10% and those not at all.
Bottom plate on VOUT.} -760 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -700 300 0 0 {name=CBOT1 model=cap_cmim w=38.055e-6 l=38.055e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 270 0 0 {name=l13 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -700 330 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -550 300 0 0 {name=CBOT2 model=cap_cmim w=38.055e-6 l=38.055e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -550 270 0 0 {name=l21 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -550 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=CBOT3 model=cap_cmim w=38.055e-6 l=38.055e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 270 0 0 {name=l23 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -400 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -250 300 0 0 {name=CBOT4 model=cap_cmim w=38.055e-6 l=38.055e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 270 0 0 {name=l25 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -250 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {four units of 2.178 pF, a little under CTOP, so that with the rhigh body,
the comparator input in reset (41 fF) and the wire on TAP they make 4 times CTOP} -760 370 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 450 -300 0 0 {name=CN1 model=cap_cmim w=9.72e-6 l=9.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l28 sig_type=std_logic lab=VOUT}
T {143 fF, 4 times the 35.3 fF of rhigh body on n1} 510 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -150 0 0 {name=CN2 model=cap_cmim w=5.93e-6 l=5.93e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l29 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l30 sig_type=std_logic lab=VOUT}
T {53.7 fF, 1.5 times the rhigh body on n2} 510 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=CN3 model=cap_cmim w=3.94e-6 l=3.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l31 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 450 30 0 1 {name=l32 sig_type=std_logic lab=VOUT}
T {23.9 fF, 2/3 of the rhigh body on n3} 510 0 0 0 0.2 0.2 {}
T {Each inner node at ratio k has 35.3 fF of rhigh body to VSS (two unit ends).
A MIM of k/(1-k) times that to VOUT holds the node at its resistive ratio at every
frequency. The three are 1.5% over, which centres the error that is left
between cap bcs and cap wcs. Bottom plates on VOUT.} 450 60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CREF1 model=cap_cmim w=38.25e-6 l=38.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1150 -300 0 0 {name=CREF2 model=cap_cmim w=38.25e-6 l=38.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -330 0 1 {name=l33 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1150 -270 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CREF3 model=cap_cmim w=38.25e-6 l=38.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l35 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1450 -300 0 0 {name=CREF4 model=cap_cmim w=38.25e-6 l=38.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -330 0 1 {name=l37 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1450 -270 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=CREF5 model=cap_cmim w=38.25e-6 l=38.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l39 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {five units equal to CTOP, 11.00 pF. TAP shows the comparator 10.98 pF
(CTOP, CBOT and the rhigh body), so a kick moves both inputs alike.} 1000 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=CWTAP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l17 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1150 150 0 0 {name=CWREF model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1150 120 0 1 {name=l19 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1150 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
