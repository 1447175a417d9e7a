* Bootstrapped sampling switch
.subckt bootstrap_switch IN INX OUT TRK TRKB FRC FRCB PARK AVDD VSS

* sampling switch and its dummy
XMS OUT GATE IN VSS sg13_hv_nmos w=1u l=0.45u  $ a 1 V step settles to 0.12 mV in 45 ns, pedestal 2.7 to 4.6 mV
XMD OUT VSS INX VSS sg13_hv_nmos w=1u l=0.45u  $ same as the switch, cancels hold feedthrough differentially
XMPK OUT PARK VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum, parks the sampled node

* boost capacitor
XCB TOP BOT cap_cmim w=17.4u l=17.4u  $ 0.45 pF, over ten times the gate node with its n-wells

* bottom plate
XMIN BOT GATE IN VSS sg13_hv_nmos w=1u l=0.45u  $ lifts the bottom plate to the input in track
XMB1 BOT TRKB NB1 VSS sg13_hv_nmos w=0.5u l=0.45u  $ weak, so the switch opens before this device grounds the bottom plate
XMB2 NB1 FRCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ opens in forced track so the input is not divided

* forced-track bottom plate
* It ties the bottom plate to the input whatever the gate does. Without it the
* operating point in forced track can settle with the gate at VSS and the bottom
* plate floating high, which some mismatch samples at the fast corner found.
XMBF BOT FRC IN VSS sg13_hv_nmos w=0.5u l=0.45u  $ small, only sets the DC state

* top plate charge
XMCH TOP CHG AVDD TOP sg13_hv_pmos w=1u l=0.4u  $ well on the top plate, recharges 0.45 pF within a hold

* top plate to gate
* XMPH alone turns XMTG off only after the gate has started to fall, and the falling gate
* then drags the floating boost capacitor below VSS. XCK lifts PASS on the rising TRKB edge
* to turn XMTG off sooner.
XMTG GATE PASS TOP TOP sg13_hv_pmos w=1u l=0.4u  $ on in track and forced track
XMPH PASS GATE TOP TOP sg13_hv_pmos w=0.3u l=0.8u  $ weak, its pull-down must win at the start of track
XCK PASS TRKB cap_cmim w=5u l=5u  $ 37 fF lifts PASS by most of AVDD

* gate pull-down
XMGC GATE AVDD NG1 VSS sg13_hv_nmos w=3u l=0.45u  $ cascode keeps the boosted gate off the lower devices
XMGT NG1 TRKB NG2 VSS sg13_hv_nmos w=3u l=0.45u  $ sampling edge, gate falls in under 1 ns
XMGF NG2 FRCB VSS VSS sg13_hv_nmos w=3u l=0.45u  $ opens in forced track so the gate stays at AVDD

* pass gate pull-down
XMPC PASS AVDD NP1 VSS sg13_hv_nmos w=1u l=0.45u  $ cascode, PASS reaches the boosted top plate in hold
XMPT NP1 TRK BOT VSS sg13_hv_nmos w=1u l=0.45u  $ holds PASS at the input in track
XMPF NP1 FRC BOT VSS sg13_hv_nmos w=1u l=0.45u  $ holds PASS at the input in forced track

* charge gate level shifter
XMCC CHG AVDD NC1 VSS sg13_hv_nmos w=0.5u l=0.45u  $ cascode, CHG follows the boosted top plate in track
XMCT NC1 TRKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ CHG low in hold, forced track and power-down
XMCP CHG BLOCK TOP TOP sg13_hv_pmos w=0.3u l=0.8u  $ weak, lifts CHG to the top plate in track
XMKC BLOCK AVDD NK1 VSS sg13_hv_nmos w=0.5u l=0.45u  $ cascode, BLOCK reaches the boosted top plate
XMKT NK1 TRK BOT VSS sg13_hv_nmos w=0.5u l=0.45u  $ BLOCK at the input in track
XMKP BLOCK CHG TOP TOP sg13_hv_pmos w=0.3u l=0.8u  $ weak, BLOCK at the top plate outside track
.ends
