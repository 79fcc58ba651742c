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

T {Latch inputs are taken behind the first output stage. A latch on x and y loads them by its state and gave hysteresis.} 880 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=MABP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 350 0 0 {name=l112 sig_type=std_logic lab=abovefirst}
C {devices/lab_pin.sym} 920 380 0 1 {name=l113 sig_type=std_logic lab=aboveb}
C {devices/lab_pin.sym} 920 350 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {minimum, drives the output stage and the latch} 960 370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MABN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l115 sig_type=std_logic lab=aboveb}
C {devices/lab_pin.sym} 880 500 0 0 {name=l116 sig_type=std_logic lab=abovefirst}
C {devices/lab_pin.sym} 920 530 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {minimum, drives the output stage and the latch} 960 520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1150 350 0 0 {name=MBBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 320 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 350 0 0 {name=l120 sig_type=std_logic lab=belowfirst}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l121 sig_type=std_logic lab=belowb}
C {devices/lab_pin.sym} 1170 350 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {matches MABP} 1210 370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1150 500 0 0 {name=MBBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 470 0 1 {name=l123 sig_type=std_logic lab=belowb}
C {devices/lab_pin.sym} 1130 500 0 0 {name=l124 sig_type=std_logic lab=belowfirst}
C {devices/lab_pin.sym} 1170 530 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 500 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {matches MABN} 1210 520 0 0 0.2 0.2 {}

T {NAND latch, set by belowb low, reset by aboveb low} 1380 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -50 0 0 {name=MHELDP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l62 sig_type=std_logic lab=belowb}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l63 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum, drives only the latch} 1460 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -50 0 0 {name=MHELDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -80 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -50 0 0 {name=l66 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1670 -20 0 1 {name=l67 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1670 -50 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {holds HELD high} 1710 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MHELDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l69 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l70 sig_type=std_logic lab=belowb}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l71 sig_type=std_logic lab=sets}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {minimum, drives only the latch} 1460 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MHELDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l73 sig_type=std_logic lab=sets}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l74 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {kit-like NAND stack} 1460 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -50 0 0 {name=MHELDBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -80 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l78 sig_type=std_logic lab=aboveb}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l79 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {matches MHELDP1} 1960 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -50 0 0 {name=MHELDBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 -80 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 -50 0 0 {name=l82 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 2170 -20 0 1 {name=l83 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 2170 -50 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {matches MHELDP2} 2210 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MHELDBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l85 sig_type=std_logic lab=heldb}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l86 sig_type=std_logic lab=aboveb}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l87 sig_type=std_logic lab=resets}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {matches MHELDN1} 1960 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MHELDBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l89 sig_type=std_logic lab=resets}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l90 sig_type=std_logic lab=HELD}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches MHELDN2} 1960 270 0 0 0.2 0.2 {}


T {output stage, drives the controller's flip-flop clocks} 880 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=MADP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 850 0 0 {name=l128 sig_type=std_logic lab=aboveb}
C {devices/lab_pin.sym} 920 880 0 1 {name=l129 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 920 850 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {strong pull-up, fast rising edge into a clock pin} 960 870 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MADN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l131 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l132 sig_type=std_logic lab=aboveb}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {clears the output in the reset phase} 960 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1150 850 0 0 {name=MBDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 820 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 850 0 0 {name=l136 sig_type=std_logic lab=belowb}
C {devices/lab_pin.sym} 1170 880 0 1 {name=l137 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1170 850 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {matches MADP} 1210 870 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1000 0 0 {name=MBDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 970 0 1 {name=l139 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1130 1000 0 0 {name=l140 sig_type=std_logic lab=belowb}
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
