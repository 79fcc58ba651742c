* tub: the drawn tub holds MNA, MNB (10u/0.6u, ng=2) and MRNA, MRNB (2u/0.6u) with its p+ tap
* in 13.6 um x 7.5 um of p-well, inside a 2 um n-well ring over a 16.8 um x 10.7 um nBuLay;
* w and l are the ring's outer edge (w=17.6u l=11.52u)
* the ring and nBuLay are tied to the tub's own p-well at the stage input, so the tub junction
* is never forward-biased while a stage output is still below its input during start-up
* the tub is the kit's isolbox less its p-well diodes, which that tie shorts: ddnwpsub alone holds
* the ring-to-substrate junction, with isolbox's own areas for the same l and w
* pnpMPA: the drawn drain of MPA or MPB (24u/0.5u, ng=4) is its two inner diffusions of
* 6 um x 0.38 um, a = 4.56 um2 and p = 25.5 um
* the array is drawn without these devices, since Magic extracts neither
* i(vreturn) is the array's output current taken positive into the array, so the charge that
* returns from VOUT reads positive

.subckt pump VDD VOUT VSS PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA PLA_SEGA PLB_SEGA
+ PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB PLA_SEGB PLB_SEGB CLAMP

xarray VDD N1 N2 VOUT_ARRAY VSS PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA PLA_SEGA PLB_SEGA
+ PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB PLA_SEGB PLB_SEGB
+ S1A_A S1A_B S1B1_A S1B1_B S1B2_A S1B2_B S1B3_A S1B3_B
+ S2A_A S2A_B S2B1_A S2B1_B S2B2_A S2B2_B S2B3_A S2B3_B
+ S3A_A S3A_B S3B1_A S3B1_B S3B2_A S3B2_B S3B3_A S3B3_B CLAMP
+ pump_array
vreturn VOUT VOUT_ARRAY 0

* stage 1
xt1a VDD VSS ddnwpsub l=11.52u w=17.6u
xt1b1 VDD VSS ddnwpsub l=11.52u w=17.6u
xt1b2 VDD VSS ddnwpsub l=11.52u w=17.6u
xt1b3 VDD VSS ddnwpsub l=11.52u w=17.6u
xq1a_a VSS N1 S1A_A pnpMPA a=4.56p p=25.5u
xq1a_b VSS N1 S1A_B pnpMPA a=4.56p p=25.5u
xq1b1_a VSS N1 S1B1_A pnpMPA a=4.56p p=25.5u
xq1b1_b VSS N1 S1B1_B pnpMPA a=4.56p p=25.5u
xq1b2_a VSS N1 S1B2_A pnpMPA a=4.56p p=25.5u
xq1b2_b VSS N1 S1B2_B pnpMPA a=4.56p p=25.5u
xq1b3_a VSS N1 S1B3_A pnpMPA a=4.56p p=25.5u
xq1b3_b VSS N1 S1B3_B pnpMPA a=4.56p p=25.5u

* stage 2
xt2a N1 VSS ddnwpsub l=11.52u w=17.6u
xt2b1 N1 VSS ddnwpsub l=11.52u w=17.6u
xt2b2 N1 VSS ddnwpsub l=11.52u w=17.6u
xt2b3 N1 VSS ddnwpsub l=11.52u w=17.6u
xq2a_a VSS N2 S2A_A pnpMPA a=4.56p p=25.5u
xq2a_b VSS N2 S2A_B pnpMPA a=4.56p p=25.5u
xq2b1_a VSS N2 S2B1_A pnpMPA a=4.56p p=25.5u
xq2b1_b VSS N2 S2B1_B pnpMPA a=4.56p p=25.5u
xq2b2_a VSS N2 S2B2_A pnpMPA a=4.56p p=25.5u
xq2b2_b VSS N2 S2B2_B pnpMPA a=4.56p p=25.5u
xq2b3_a VSS N2 S2B3_A pnpMPA a=4.56p p=25.5u
xq2b3_b VSS N2 S2B3_B pnpMPA a=4.56p p=25.5u

* stage 3
xt3a N2 VSS ddnwpsub l=11.52u w=17.6u
xt3b1 N2 VSS ddnwpsub l=11.52u w=17.6u
xt3b2 N2 VSS ddnwpsub l=11.52u w=17.6u
xt3b3 N2 VSS ddnwpsub l=11.52u w=17.6u
xq3a_a VSS VOUT_ARRAY S3A_A pnpMPA a=4.56p p=25.5u
xq3a_b VSS VOUT_ARRAY S3A_B pnpMPA a=4.56p p=25.5u
xq3b1_a VSS VOUT_ARRAY S3B1_A pnpMPA a=4.56p p=25.5u
xq3b1_b VSS VOUT_ARRAY S3B1_B pnpMPA a=4.56p p=25.5u
xq3b2_a VSS VOUT_ARRAY S3B2_A pnpMPA a=4.56p p=25.5u
xq3b2_b VSS VOUT_ARRAY S3B2_B pnpMPA a=4.56p p=25.5u
xq3b3_a VSS VOUT_ARRAY S3B3_A pnpMPA a=4.56p p=25.5u
xq3b3_b VSS VOUT_ARRAY S3B3_B pnpMPA a=4.56p p=25.5u

.ends pump
