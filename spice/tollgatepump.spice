* tollgatepump macro
.include spice/pump.spice
.include build/netlist/ctrl.spice

.subckt tollgatepump VDD VSS VOUT EN RANGE CLK VREF READY
xctrl VDD VSS EN RANGE CKP BELOW ABOVE PHASE SEGB ENB ENI READY ctrl
xclock VDD VSS CLK ENI PHASE SEGB CKP
+ PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA PLA_SEGA PLB_SEGA
+ PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB PLA_SEGB PLB_SEGB CLAMP clock_driver
xpump VDD VOUT VSS
+ PH1_SEGA PH2_SEGA PH1N_SEGA PH2N_SEGA PLA_SEGA PLB_SEGA
+ PH1_SEGB PH2_SEGB PH1N_SEGB PH2N_SEGB PLA_SEGB PLB_SEGB CLAMP pump
xcomparator VDD VSS CKP TAP VREF BELOW ABOVE HELD comparator
xdivider VOUT TAP VREF VSS divider
xdischarge VOUT ENB VSS discharge
.ends tollgatepump
