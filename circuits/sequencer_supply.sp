* Sequencer supply cell
* The always-on row of the wake-up sequencer on DVDD, with the header of the
* registers' supply VDDL. The registers themselves are the routed block
* wake_sequencer_core, which sits beside this cell on VDDL alone, and the
* macro's transistor view wires the two together (louvik_gates).
*
* In power-down the header opens VDDL and a pull-down holds it at VSS,
* because at ff and 85 C each kit flip-flop leaks about 21 nA and ten of them
* would take the whole power-down limit. The clock gate stays on DVDD, so CLK
* is gated ahead of the flip-flops and the level shifter.
*
* PDL, the registers' reset, is PD or VDDL not yet up. It resets the
* flip-flops while their supply comes up and clamps BIAS_EN, TRACK_FORCE and
* READY low at once when PD rises.
*
* CLK_GATED passes only while VDDL is up, so a clock gate latch that powers
* up enabled passes no clock while PD holds VDDL down. A pulse that has begun
* when PD rises must still end with CLK, so the header stays closed until
* CLK_GATED falls: HG, which opens it, is PD and not CLK_GATED.
.subckt sequencer_supply CLK PD CLK_GATED BIAS_EN TRACK_FORCE READY VDDL PDL GCLK BIAS_EN_L TRACK_FORCE_L
+ READY_L DVDD VSS

* clock gate
* The kit's latch-based gate passes a release that arrives while CLK is high
* only from the next rising edge, so no shortened pulse reaches the level
* shifter or the flip-flops.
XPDB PDB PD DVDD VSS sg13g2_inv_1
XCG GCLK CLK PDB DVDD VSS sg13g2_lgcp_1

* supply switch
XHG HG CLK_GATED PD DVDD VSS sg13g2_nor2b_1
XMHDR VDDL HG DVDD DVDD sg13_hv_pmos w=16u l=0.45u  $ thick oxide: 0.16 nA off at ff, 85 C, where an lv header leaks 3.5 nA a um; wide, so a clock edge droops VDDL little
XMCDL VSS VDDL VSS VSS sg13_hv_nmos w=10u l=10u  $ about 0.5 pF of thick gate oxide holds VDDL up at clock edges, and leaks nothing in power-down, where VDDL is at VSS
XMPDN VDDL HG VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum: only discharges VDDL, so no gated output floats in power-down

* power good, PDL = PD or not VDDL
XPG PDL PD VDDL DVDD VSS sg13g2_nand2b_1

* outputs on DVDD
* CLK_GATED = the clock gate's output and VDDL up; the others = the block's
* output and not PDL
XCKO CLK_GATED GCLK VDDL DVDD VSS sg13g2_and2_1
XISEN BIAS_EN PDL BIAS_EN_L DVDD VSS sg13g2_nor2b_1
XISTF TRACK_FORCE PDL TRACK_FORCE_L DVDD VSS sg13g2_nor2b_1
XISRD READY PDL READY_L DVDD VSS sg13g2_nor2b_1
.ends sequencer_supply
