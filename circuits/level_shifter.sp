* DVDD to AVDD level shifter
.subckt level_shifter IN OUT OUTB LOST DVDD AVDD VSS

* input inverter on DVDD
XMIP INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u  $ rail-to-rail complement for the second pull-down
XMIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ kit-cell strength

* pull-downs
XMN1 SETB IN VSS VSS sg13_hv_nmos w=3u l=0.45u  $ 14 times the stronger pull-up at ss, -40 C, 1.08 V gate
XMN2 SET INB VSS VSS sg13_hv_nmos w=3u l=0.45u  $ same as its twin so both edges flip

* cross-coupled pull-ups
XMP1 SETB SET AVDD AVDD sg13_hv_pmos w=0.3u l=4u  $ long and weak so the pull-downs win
XMP2 SET SETB AVDD AVDD sg13_hv_pmos w=0.3u l=6u  $ longer than its twin so the latch wakes with SET low

* power-up skew
* With DVDD at 0 V both pull-downs are off and the latch settles on its own. XMP2 is
* longer than XMP1, SET is loaded to VSS and SETB is coupled to AVDD, so OUT wakes low.
XCUP SETB AVDD cap_cmim w=8.06u l=8.06u  $ 96 fF lifts SETB with the AVDD ramp and holds it within 0.3 V of VSS when SET falls through the drawn cell's coupling
XCDN SET VSS cap_cmim w=8.06u l=8.06u  $ 96 fF holds SET at VSS during the ramp and within 0.3 V of VSS when SETB falls

* reset while DVDD is absent
* With DVDD at 0 V both pull-downs are off, so SET floats and the latch keeps
* whatever state it had. LOST from the DVDD detector holds SET at VSS, which
* drives OUT low and keeps both output inverters out of their crowbar region.
XMRS SET LOST VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum, outruns XMP2 by more than ten times

* output inverters
XMO1P OUT SETB AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ drives one gate input
XMO1N OUT SETB VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ drives one gate input
XMO2P OUTB SET AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ mirror of the OUT inverter
XMO2N OUTB SET VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ mirror of the OUT inverter
.ends
