* Kit cell headers for the gates writer
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ENDS
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_antennanp A VDD VSS
.ends
* A decap holds devices and stays, a fill cell holds none and is left out
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
