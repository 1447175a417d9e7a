* toggle in kit standard cells
* Written by louvik/gates.py from gates_routed.v
* Fill cells left out, as they hold no devices: sg13g2_fill_1
.subckt toggle Q CLK PD VDDL VSS
Xclkbuf_0_CLK clknet_0_CLK CLK VDDL VSS sg13g2_buf_2
Xinput1 net1 PD VDDL VSS sg13g2_inv_1
XANTENNA_1 net1 VDDL VSS sg13g2_antennanp
Xstate_0__DFF_PP0_ state_0 clknet_0_CLK net2 net1 VDDL VSS sg13g2_dfrbpq_1
Xstate_0__DFF_PP0__1 net2 VDDL VSS sg13g2_tiehi
Xoutput2 Q state_0 VDDL VSS sg13g2_inv_1
XFILLER_0_0 VDDL VSS sg13g2_decap_4
.ends toggle
