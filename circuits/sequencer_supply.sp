* Wake-up sequencer on a switched logic supply
* In power-down a header opens the flip-flops' supply VDDL and a pull-down
* holds it at VSS, because at ff and 85 C each kit flip-flop leaks about
* 21 nA and ten of them would take the whole power-down limit. The clock
* gate stays on DVDD, so CLK is gated ahead of the flip-flops and the level
* shifter as before. PDL, the logic's own power-down, stays high until VDDL
* has risen, so the flip-flops are reset while their supply comes up, and it
* clamps every output low while it is high.
.subckt sequencer_supply CLK PD CLK_GATED BIAS_EN TRACK_FORCE READY DVDD VSS

* supply switch
XMHDR VDDL PD DVDD DVDD sg13_hv_pmos w=16u l=0.45u  $ thick oxide: 0.16 nA off at ff, 85 C, where an lv header leaks 3.5 nA a um; wide, so a clock edge droops VDDL little
XMCDL VSS VDDL VSS VSS sg13_hv_nmos w=10u l=10u  $ about 0.5 pF of thick gate oxide holds VDDL up at clock edges, and leaks nothing in power-down, where VDDL is at VSS
XMPDN VDDL PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum: only discharges VDDL, so no gated output floats in power-down

* power good
* PDL = PD or not VDDL, on DVDD
XPG PDL PD VDDL DVDD VSS sg13g2_nand2b_1

* synthesised sequencer, clock gate on DVDD, the rest on VDDL
XSEQ CLK PDL CLK_GATED_L BIAS_EN_L TRACK_FORCE_L READY_L DVDD VDDL VSS wake_sequencer_gates

* output clamps on DVDD, each output = its logic output and not PDL
* CLK_GATED is clamped too, so a clock gate latch that powers up enabled
* passes no clock while PD is high.
XISCK CLK_GATED PDL CLK_GATED_L DVDD VSS sg13g2_nor2b_1
XISEN BIAS_EN PDL BIAS_EN_L DVDD VSS sg13g2_nor2b_1
XISTF TRACK_FORCE PDL TRACK_FORCE_L DVDD VSS sg13g2_nor2b_1
XISRD READY PDL READY_L DVDD VSS sg13g2_nor2b_1
.ends sequencer_supply
