* Bootstrapped sampling switch
.subckt bootstrap_switch IN INX OUT TRK TRKE TRKY TRKB TRKBL KICK FRC PARK AVDD VSS

* sampling switch and its dummy
XMS OUT GATE IN VSS sg13_hv_nmos w=1u l=0.45u  $ a 1 V step settles to 0.12 mV in 45 ns, pedestal 2.7 to 4.6 mV
XMD OUT VSS INX VSS sg13_hv_nmos w=1u l=0.45u  $ same as the switch, cancels hold feedthrough differentially
XMPK OUT PARK VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum, parks the sampled node

* boost capacitor
XCB TOP BOT cap_cmim w=17.4u l=17.4u  $ 0.45 pF, over ten times the gate node with its n-wells

* Boosted domain
* Every pull-down of a boosted node ends on the bottom plate, not on VSS, so
* no boosted node falls below the bottom plate and no device between them
* sees more than the capacitor's own voltage.

* bottom plate
* XMIN ties the bottom plate to the input on TRKY, which falls first at hold
* entry, so the bottom plate is off the input before KICK and TRKB move. XMB1
* can then ground it on TRKB and pull the gate down at a rate that does not
* depend on the input, with nothing drawn from the input. With XMIN on the
* gate, the gate's charge lifted the bottom plate and the input while the
* switch was still on, and the gate fell only to the lifted bottom plate.
XMIN BOT TRKY IN VSS sg13_hv_nmos w=1u l=0.45u  $ lifts the bottom plate to the input in track, within a nanosecond at slow
XMB1 BOT TRKB VSS VSS sg13_hv_nmos w=1u l=0.45u  $ grounds the bottom plate at the sampling edge, recharges 0.45 pF within a hold

* forced-track bottom plate
* It ties the bottom plate to the input whatever the gate does. Without it the
* operating point in forced track can settle with the gate at VSS and the bottom
* plate floating high, which some mismatch samples at the fast corner found.
XMBF BOT FRC IN VSS sg13_hv_nmos w=0.5u l=0.45u  $ small, only sets the DC state

* top plate charge
XMCH TOP CHG AVDD TOP sg13_hv_pmos w=1u l=0.4u  $ well on the top plate, recharges 0.45 pF within a hold

* top plate to gate
* KICK rises before TRKB and lifts PASS through XCK, so XMTG is off before the
* gate pull-down starts and the boost capacitor keeps its charge. XMPH then
* holds PASS at the top plate as both plates fall.
XMTG GATE PASS TOP TOP sg13_hv_pmos w=1u l=0.4u  $ on in track and forced track
XMPH PASS GATE TOP TOP sg13_hv_pmos w=0.3u l=0.8u  $ weak, holds PASS at the top plate once the kick has lifted it
XCK PASS KICK cap_cmim w=5u l=5u  $ 37 fF lifts PASS by most of AVDD

* gate pull-down and pre-charge
* TRKY lifts the gate through the cascode to a threshold under AVDD from the
* supply before KICK connects the top plate, so the bottom plate is already
* tied to the input through XMIN and does not float down with the charge that
* the gate takes.
XMGC GATE AVDD NG1 VSS sg13_hv_nmos w=4u l=0.45u  $ cascode keeps the boosted gate off the lower devices, twice XMGT
XMGT NG1 TRKB BOT VSS sg13_hv_nmos w=2u l=0.45u  $ sampling edge, a fast fall past the threshold leaves less of the input-dependent pedestal (2 dB tt, 4 dB slow over 1 um)
XMGP AVDD TRKY NG1 VSS sg13_hv_nmos w=0.5u l=0.45u  $ pre-charge, off before TRKB rises
XMGF AVDD FRC NG1 VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum, holds NG1 in forced track, where it had only leakage and the operating point failed at -40 C

* pass gate pull-down
XMPC PASS AVDD NP1 VSS sg13_hv_nmos w=1u l=0.45u  $ cascode, PASS reaches the boosted top plate in hold
XMPT NP1 TRK BOT VSS sg13_hv_nmos w=1u l=0.45u  $ holds PASS at the input in track
XMPF NP1 FRC BOT VSS sg13_hv_nmos w=0.3u l=4u  $ holds PASS at the input in forced track; weak, so PASS is still high when KICK falls at forced-track entry

* charge gate level shifter
XMCC CHG AVDD NC1 VSS sg13_hv_nmos w=1.5u l=0.45u  $ cascode, CHG follows the boosted top plate in track
XMCT NC1 TRKBL BOT VSS sg13_hv_nmos w=1.5u l=0.45u  $ CHG at the bottom plate in hold and power-down, after the edge, and strong enough to flip XMCP
XMCF NC1 FRC BOT VSS sg13_hv_nmos w=1.5u l=0.45u  $ CHG at the bottom plate in forced track, as strong as XMCT
XMCP CHG BLOCK TOP TOP sg13_hv_pmos w=1u l=0.4u  $ lifts CHG to the top plate within a nanosecond of track entry, before the gate is boosted
XMKC BLOCK AVDD NK1 VSS sg13_hv_nmos w=0.5u l=0.45u  $ cascode, BLOCK reaches the boosted top plate
XMKT NK1 TRKE BOT VSS sg13_hv_nmos w=0.5u l=0.45u  $ BLOCK at the bottom plate from the start of track, CHG rises as soon as TRKB falls
XMKF AVDD FRC NK1 VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum, holds NK1 in forced track for the same reason
XMKP BLOCK CHG TOP TOP sg13_hv_pmos w=0.3u l=0.8u  $ weak, BLOCK at the top plate outside track
XCBK BLOCK BOT cap_cmim w=3u l=3u  $ 13 fF, BLOCK follows the bottom plate while it floats at hold entry
.ends
