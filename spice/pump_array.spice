.subckt pump_array VDD N1 N2 VOUT VSS PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA PLA_SEGA PLB_SEGA
+ PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB PLA_SEGB PLB_SEGB
+ S1A_A S1A_B S1B1_A S1B1_B S1B2_A S1B2_B S1B3_A S1B3_B
+ S2A_A S2A_B S2B1_A S2B1_B S2B2_A S2B2_B S2B3_A S2B3_B
+ S3A_A S3A_B S3B1_A S3B1_B S3B2_A S3B2_B S3B3_A S3B3_B CLAMP

* stage 1, whose input is VDD and never falls, so its gate clamps stay off
xs1a VDD N1 S1A_A S1A_B PLA_SEGA PLB_SEGA PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA VSS S1A_GNA S1A_GNB S1A_GPA S1A_GPB VSS S1A_CM pump_unit
xs1b1 VDD N1 S1B1_A S1B1_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S1B1_GNA S1B1_GNB S1B1_GPA S1B1_GPB VSS S1B1_CM pump_unit
xs1b2 VDD N1 S1B2_A S1B2_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S1B2_GNA S1B2_GNB S1B2_GPA S1B2_GPB VSS S1B2_CM pump_unit
xs1b3 VDD N1 S1B3_A S1B3_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S1B3_GNA S1B3_GNB S1B3_GPA S1B3_GPB VSS S1B3_CM pump_unit

* stage 2
xs2a N1 N2 S2A_A S2A_B PLA_SEGA PLB_SEGA PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA VSS S2A_GNA S2A_GNB S2A_GPA S2A_GPB CLAMP S2A_CM pump_unit
xs2b1 N1 N2 S2B1_A S2B1_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S2B1_GNA S2B1_GNB S2B1_GPA S2B1_GPB CLAMP S2B1_CM pump_unit
xs2b2 N1 N2 S2B2_A S2B2_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S2B2_GNA S2B2_GNB S2B2_GPA S2B2_GPB CLAMP S2B2_CM pump_unit
xs2b3 N1 N2 S2B3_A S2B3_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S2B3_GNA S2B3_GNB S2B3_GPA S2B3_GPB CLAMP S2B3_CM pump_unit

* stage 3
xs3a N2 VOUT S3A_A S3A_B PLA_SEGA PLB_SEGA PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA VSS S3A_GNA S3A_GNB S3A_GPA S3A_GPB CLAMP S3A_CM pump_unit
xs3b1 N2 VOUT S3B1_A S3B1_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S3B1_GNA S3B1_GNB S3B1_GPA S3B1_GPB CLAMP S3B1_CM pump_unit
xs3b2 N2 VOUT S3B2_A S3B2_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S3B2_GNA S3B2_GNB S3B2_GPA S3B2_GPB CLAMP S3B2_CM pump_unit
xs3b3 N2 VOUT S3B3_A S3B3_B PLA_SEGB PLB_SEGB PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB VSS S3B3_GNA S3B3_GNB S3B3_GPA S3B3_GPB CLAMP S3B3_CM pump_unit

.ends pump_array
