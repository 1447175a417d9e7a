* Wake-up sequencer on a switched logic supply
* In power-down a header opens the flip-flops' supply VDDL and a pull-down
* holds it at VSS, because at ff and 85 C each kit flip-flop leaks about
* 21 nA and ten of them would take the whole power-down limit. The clock
* gate stays on DVDD, so CLK is gated ahead of the flip-flops and the level
* shifter as before.
*
* PDL, the logic's own power-down, is PD or VDDL not yet up. It resets the
* flip-flops while their supply comes up and clamps BIAS_EN, TRACK_FORCE and
* READY low at once when PD rises.
*
* CLK_GATED passes only while VDDL is up, so a clock gate latch that powers
* up enabled passes no clock while PD holds VDDL down. A pulse that has begun
* when PD rises must still end with CLK, so the header stays closed until
* CLK_GATED falls: HG, which opens it, is PD and not CLK_GATED.
.subckt sequencer_supply CLK PD CLK_GATED BIAS_EN TRACK_FORCE READY DVDD VSS

* supply switch
XHG HG CLK_GATED PD DVDD VSS sg13g2_nor2b_1
XMHDR VDDL HG DVDD DVDD sg13_hv_pmos w=16u l=0.45u  $ thick oxide: 0.16 nA off at ff, 85 C, where an lv header leaks 3.5 nA a um; wide, so a clock edge droops VDDL little
XMCDL VSS VDDL VSS VSS sg13_hv_nmos w=10u l=10u  $ about 0.5 pF of thick gate oxide holds VDDL up at clock edges, and leaks nothing in power-down, where VDDL is at VSS
XMPDN VDDL HG VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum: only discharges VDDL, so no gated output floats in power-down

* power good, PDL = PD or not VDDL
XPG PDL PD VDDL DVDD VSS sg13g2_nand2b_1

* synthesised sequencer, clock gate on DVDD, the rest on VDDL
XSEQ CLK PDL CLK_GATED_L BIAS_EN_L TRACK_FORCE_L READY_L DVDD VDDL VSS wake_sequencer_gates

* outputs on DVDD
* CLK_GATED = the clock gate's output and VDDL up; the others = their logic
* output and not PDL
XCKO CLK_GATED CLK_GATED_L VDDL DVDD VSS sg13g2_and2_1
XISEN BIAS_EN PDL BIAS_EN_L DVDD VSS sg13g2_nor2b_1
XISTF TRACK_FORCE PDL TRACK_FORCE_L DVDD VSS sg13g2_nor2b_1
XISRD READY PDL READY_L DVDD VSS sg13g2_nor2b_1
.ends sequencer_supply
