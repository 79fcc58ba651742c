.subckt ctrl VDD VSS EN RANGE CKP BELOW ABOVE PHASE SEGB ENB ENI

* enable
xenable_buffer ENI EN VDD VSS sg13g2_buf_2
xenable_inverter ENB EN VDD VSS sg13g2_inv_1

* phase toggles at each below decision
xphase PHASE phase_n BELOW phase_n ENI VDD VSS sg13g2_dfrbp_2

* first above decision since enable
xtie high VDD VSS sg13g2_tiehi
xabove above_seen above_seen_n ABOVE high ENI VDD VSS sg13g2_dfrbp_1

* range sampled at the strobe
xrange range_held range_held_n CKP RANGE ENI VDD VSS sg13g2_dfrbp_1

* segment B runs until the first above, then follows the sampled range
xsegment SEGB above_seen range_held_n VDD VSS sg13g2_nand2_1

.ends
