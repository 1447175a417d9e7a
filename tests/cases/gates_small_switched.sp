* toggle in kit standard cells
* Written by louvik/gates.py from gates_small.v
* Every cell sits on VDDL, the switched supply, but _1_ on DVDD
.subckt toggle_gates CLK PD Q QB DVDD VDDL VSS
X_1_ reset_n PD DVDD VSS sg13g2_inv_1
X_2_ _0_ Q VDDL VSS sg13g2_inv_1
X_3_ Q CLK _0_ reset_n VDDL VSS sg13g2_dfrbpq_1
X_4_ QB Q reset_n VDDL VSS sg13g2_nand2_1
.ends toggle_gates
