v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier. Reset while CKP is low, X low means TAP above VREF.} -560 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=TAP}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -700 -100 0 0 {name=p6 lab=BELOW}
C {devices/opin.sym} -700 -60 0 0 {name=p7 lab=ABOVE}
C {devices/opin.sym} -700 -20 0 0 {name=p8 lab=HELD}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTAIL l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {short tail, fast turn-on of the pair; 6 um takes 0.07 ns off the slow_cold decision} 60 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -250 250 0 0 {name=MIN1 l=0.8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 220 0 1 {name=l5 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -270 250 0 0 {name=l6 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -230 280 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -230 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {12.8 um2 for 1.5 mV pair sigma (3.9 mV um),
long L lowers Vt for the 0.6 V input} -520 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=MIN2 l=0.8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 1 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 230 250 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 270 280 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {matches MIN1} 310 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -250 100 0 0 {name=MN1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 70 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -270 100 0 0 {name=l14 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -230 130 0 1 {name=l15 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -230 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2 um2 for 3.9 mV pair sigma, which reaches the input with a gain of 0.29 (1.1 mV)} -520 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 230 100 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 270 130 0 1 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 270 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matches MN1} 310 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -250 -50 0 0 {name=MP1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -230 -80 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -270 -50 0 0 {name=l22 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -230 -20 0 1 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -230 -50 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {1.2 um2 for 2.8 mV pair sigma (2.2 mV um), which reaches the input with a gain of 0.16 (0.4 mV)} -520 0 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=MP2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -80 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 -50 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 270 -20 0 1 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 270 -50 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {matches MP1} 310 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MRX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l30 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {resets x within the 10 ns gap} -440 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MRY l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l34 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l35 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {matches MRX} 560 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 100 0 0 {name=l38 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} -480 130 0 1 {name=l39 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -480 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {clears p so no charge carries over} -700 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MRQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l42 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 520 130 0 1 {name=l43 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches MRP} 560 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -50 0 0 {name=MAP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l46 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l47 sig_type=std_logic lab=abovefirst}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {weak pull-up against a 2 um pull-down puts the threshold at 0.42 to 0.51 V, so the brief dip of the losing node near the trip point (to 0.48 to 0.61 V) raises the output by 6 mV at most} 960 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l49 sig_type=std_logic lab=abovefirst}
C {devices/lab_pin.sym} 880 100 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {strong pull-down sets the low threshold} 960 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -50 0 0 {name=MBP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -80 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l54 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1170 -20 0 1 {name=l55 sig_type=std_logic lab=belowfirst}
C {devices/lab_pin.sym} 1170 -50 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {matches MAP} 1210 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1150 100 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 70 0 1 {name=l57 sig_type=std_logic lab=belowfirst}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l58 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1170 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matches MAN} 1210 120 0 0 0.2 0.2 {}

T {The latch is set behind the first output stage, whose outputs abovefirst and belowfirst each drive one 1 um set NMOS, the load that the 0.5 um inverters before them put there. A latch on x and y loads them by its state and gave hysteresis.} 880 250 0 0 0.2 0.2 {}

T {latch: two cross-coupled inverters, HELD high is below. MSETB pulls heldb low when belowfirst rises (a decision below), MSETA pulls HELD low when abovefirst rises, and the clear stack pulls HELD low at each strobe start, so the latch reads above until a decision below sets it, and it holds through CKP low. Setting from the first stage leaves one gate between y and the latch, for the 2 ns decision} 1380 -160 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -50 0 0 {name=MHELDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -80 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -50 0 0 {name=l66 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1670 -20 0 1 {name=l67 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1670 -50 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {holds HELD high; the 1 um clear stack and MSETA overpower it} 1710 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MHELDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l73 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l74 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum, the latch inverters are overpowered by the set devices and the clear stack} 1460 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -50 0 0 {name=MHELDBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 -80 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 -50 0 0 {name=l82 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 2170 -20 0 1 {name=l83 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 2170 -50 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {holds heldb high in the above state; MSETB (1 um) overpowers it} 2210 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MHELDBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l89 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l90 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches MHELDN2} 1960 270 0 0 0.2 0.2 {}


T {output stage from the latch: ABOVE is HELD inverted and BELOW is heldb inverted, so both are latched and complementary; they drive the D inputs of the controller's flops and their wire} 880 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=MADP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 850 0 0 {name=l128 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 920 880 0 1 {name=l129 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 920 850 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {2 um pull-up and 1 um pull-down drive a flop's D input and about 20 fF of wire in about 0.1 ns at slow_cold; the 3 um of gate is a small load on the latch} 960 870 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MADN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l131 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l132 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {pulls ABOVE low while the latch holds below} 960 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1150 850 0 0 {name=MBDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 820 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 850 0 0 {name=l136 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1170 880 0 1 {name=l137 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1170 850 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {matches MADP} 1210 870 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1000 0 0 {name=MBDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 970 0 1 {name=l139 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1130 1000 0 0 {name=l140 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1170 1030 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 1000 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {matches MADN} 1210 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -250 550 0 0 {name=MNEUT1 l=0.8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 520 0 1 {name=l143 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -270 550 0 0 {name=l144 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -230 580 0 1 {name=l145 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -230 550 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {half of MIN1 from p to VREF, so that a swing of p kicks both inputs alike; it took the kickback from 1.9 to 0.7 mV} -520 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 550 0 0 {name=MNEUT2 l=0.8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 520 0 1 {name=l147 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 230 550 0 0 {name=l148 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 270 580 0 1 {name=l149 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 270 550 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {matches MNEUT1} 310 570 0 0 0.2 0.2 {}

T {clear pulse: CKP and its delayed complement ckpdn are both high for the delay of three inverters after CKP rises, and the stack pulls HELD low then; CKP falling makes no pulse. The pulse is 0.15 to 0.27 ns on the schematic and 0.58 to 1.42 ns on the extraction, whose delay nodes carry 13 to 16 fF of wire, and the latch flips within it at every corner (heldb at half swing after 0.14 to 0.29 ns and 0.33 to 0.80 ns)} 1380 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MCD1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l202 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l203 sig_type=std_logic lab=ckpd1}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {first delay inverter, minimum, a small load on CKP} 1460 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=MCD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l205 sig_type=std_logic lab=ckpd1}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l206 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {matches MCD1P} 1460 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1650 600 0 0 {name=MCD2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 570 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l210 sig_type=std_logic lab=ckpd1}
C {devices/lab_pin.sym} 1670 630 0 1 {name=l211 sig_type=std_logic lab=ckpd2}
C {devices/lab_pin.sym} 1670 600 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {long channel sets most of the pulse width} 1710 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1650 750 0 0 {name=MCD2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 720 0 1 {name=l213 sig_type=std_logic lab=ckpd2}
C {devices/lab_pin.sym} 1630 750 0 0 {name=l214 sig_type=std_logic lab=ckpd1}
C {devices/lab_pin.sym} 1670 780 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1670 750 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {long channel sets most of the pulse width} 1710 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=MCD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l218 sig_type=std_logic lab=ckpd2}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l219 sig_type=std_logic lab=ckpdn}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {restores the edge into the stack} 1960 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 750 0 0 {name=MCD3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 720 0 1 {name=l221 sig_type=std_logic lab=ckpdn}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l222 sig_type=std_logic lab=ckpd2}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {matches MCD3P} 1960 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2150 600 0 0 {name=MCLR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 570 0 1 {name=l225 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 2130 600 0 0 {name=l226 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 2170 630 0 1 {name=l227 sig_type=std_logic lab=clrmid}
C {devices/lab_pin.sym} 2170 600 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {clear stack, 1 um in series twice, about twice the 0.5 um PMOS that holds HELD high, so it clears the latch; a below set during the pulse pulls heldb low, so BELOW rises at once, and HELD follows when ckpdn falls} 2210 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2150 750 0 0 {name=MCLR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 720 0 1 {name=l229 sig_type=std_logic lab=clrmid}
C {devices/lab_pin.sym} 2130 750 0 0 {name=l230 sig_type=std_logic lab=ckpdn}
C {devices/lab_pin.sym} 2170 780 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2170 750 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {matches MCLR1} 2210 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MSETA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l111 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 880 350 0 0 {name=l112 sig_type=std_logic lab=abovefirst}
C {devices/lab_pin.sym} 920 380 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 350 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {reset by a decision above: only confirms the cleared state, and matches MSETB so that abovefirst and belowfirst carry equal loads} 960 370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1150 350 0 0 {name=MSETB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 320 0 1 {name=l119 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1130 350 0 0 {name=l120 sig_type=std_logic lab=belowfirst}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 350 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {set by a decision below: 1 um against the 0.5 um PMOS that holds heldb high trips near 0.45 V of belowfirst, about the threshold of the 0.5 um inverter it replaces, and the latch regenerates from there} 1210 370 0 0 0.2 0.2 {}
