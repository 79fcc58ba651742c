* isolbox: the tub holds MNA, MNB (10u/0.6u, ng=2) and MRNA, MRNB (2u/0.6u) with its p+ tap,
* about 13 um x 9 um inside, plus the 1.05 um n-well ring on each side (w=15u l=11u)
* the ring and nBuLay are tied to the tub's own p-well at the stage input, so the tub junction
* is never forward-biased while a stage output is still below its input during start-up
* pnpMPA: the drain of MPA or MPB (24u/0.5u, ng=4) is two inner diffusions of 6 um x 0.38 um,
* a = 4.56 um2 and p = 25.5 um

.subckt pump VDD VOUT VSS PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA PLA_SEGA PLB_SEGA
+ PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB PLA_SEGB PLB_SEGB

* stage 1
xs1a VDD N1 S1A_A S1A_B PLA_SEGA PLB_SEGA PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA VSS pump_unit
xs1b1 VDD N1 S1B1_A S1B1_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xs1b2 VDD N1 S1B2_A S1B2_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xs1b3 VDD N1 S1B3_A S1B3_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xt1a VDD VDD VSS isolbox l=11u w=15u
xt1b1 VDD VDD VSS isolbox l=11u w=15u
xt1b2 VDD VDD VSS isolbox l=11u w=15u
xt1b3 VDD VDD VSS isolbox l=11u w=15u
xq1a_a VSS N1 S1A_A pnpMPA a=4.56p p=25.5u
xq1a_b VSS N1 S1A_B pnpMPA a=4.56p p=25.5u
xq1b1_a VSS N1 S1B1_A pnpMPA a=4.56p p=25.5u
xq1b1_b VSS N1 S1B1_B pnpMPA a=4.56p p=25.5u
xq1b2_a VSS N1 S1B2_A pnpMPA a=4.56p p=25.5u
xq1b2_b VSS N1 S1B2_B pnpMPA a=4.56p p=25.5u
xq1b3_a VSS N1 S1B3_A pnpMPA a=4.56p p=25.5u
xq1b3_b VSS N1 S1B3_B pnpMPA a=4.56p p=25.5u

* stage 2
xs2a N1 N2 S2A_A S2A_B PLA_SEGA PLB_SEGA PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA VSS pump_unit
xs2b1 N1 N2 S2B1_A S2B1_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xs2b2 N1 N2 S2B2_A S2B2_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xs2b3 N1 N2 S2B3_A S2B3_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xt2a N1 N1 VSS isolbox l=11u w=15u
xt2b1 N1 N1 VSS isolbox l=11u w=15u
xt2b2 N1 N1 VSS isolbox l=11u w=15u
xt2b3 N1 N1 VSS isolbox l=11u w=15u
xq2a_a VSS N2 S2A_A pnpMPA a=4.56p p=25.5u
xq2a_b VSS N2 S2A_B pnpMPA a=4.56p p=25.5u
xq2b1_a VSS N2 S2B1_A pnpMPA a=4.56p p=25.5u
xq2b1_b VSS N2 S2B1_B pnpMPA a=4.56p p=25.5u
xq2b2_a VSS N2 S2B2_A pnpMPA a=4.56p p=25.5u
xq2b2_b VSS N2 S2B2_B pnpMPA a=4.56p p=25.5u
xq2b3_a VSS N2 S2B3_A pnpMPA a=4.56p p=25.5u
xq2b3_b VSS N2 S2B3_B pnpMPA a=4.56p p=25.5u

* stage 3
xs3a N2 VOUT S3A_A S3A_B PLA_SEGA PLB_SEGA PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA VSS pump_unit
xs3b1 N2 VOUT S3B1_A S3B1_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xs3b2 N2 VOUT S3B2_A S3B2_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xs3b3 N2 VOUT S3B3_A S3B3_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS pump_unit
xt3a N2 N2 VSS isolbox l=11u w=15u
xt3b1 N2 N2 VSS isolbox l=11u w=15u
xt3b2 N2 N2 VSS isolbox l=11u w=15u
xt3b3 N2 N2 VSS isolbox l=11u w=15u
xq3a_a VSS VOUT S3A_A pnpMPA a=4.56p p=25.5u
xq3a_b VSS VOUT S3A_B pnpMPA a=4.56p p=25.5u
xq3b1_a VSS VOUT S3B1_A pnpMPA a=4.56p p=25.5u
xq3b1_b VSS VOUT S3B1_B pnpMPA a=4.56p p=25.5u
xq3b2_a VSS VOUT S3B2_A pnpMPA a=4.56p p=25.5u
xq3b2_b VSS VOUT S3B2_B pnpMPA a=4.56p p=25.5u
xq3b3_a VSS VOUT S3B3_A pnpMPA a=4.56p p=25.5u
xq3b3_b VSS VOUT S3B3_B pnpMPA a=4.56p p=25.5u

.ends pump
