* Logic supply detector
.subckt dvdd_detector DVDD LOST AVDD VSS

* bias reference
* A beta multiplier in weak inversion sets about 10 nA from AVDD alone, so
* the pull-up below holds with DVDD at 0 V at every corner.
XMR1 PG PG AVDD AVDD sg13_hv_pmos w=1u l=2u  $ weak inversion at 10 nA
XMR2 NG PG RS AVDD sg13_hv_pmos w=1u l=2u ng=4  $ four times XMR1, Ut ln 4 across the resistor
XMN1 PG NG VSS VSS sg13_hv_nmos w=1u l=2u  $ mirror, weak inversion at 10 nA
XMN2 NG NG VSS VSS sg13_hv_nmos w=1u l=2u  $ mirror diode
XRS1 RS1 VSS AVDD AVDD sg13_hv_pmos w=0.3u l=10u  $ triode, about 0.45 MOhm each
XRS2 RS2 VSS RS1 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS3 RS3 VSS RS2 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS4 RS4 VSS RS3 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS5 RS5 VSS RS4 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS6 RS6 VSS RS5 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS7 RS7 VSS RS6 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS8 RS8 VSS RS7 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS9 RS9 VSS RS8 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode
XRS10 RS VSS RS9 AVDD sg13_hv_pmos w=0.3u l=10u  $ triode, ten in all
XCS PG VSS cap_cmim w=5.7u l=5.7u  $ 48 fF holds PG low while AVDD ramps, so the reference starts

* sense DVDD
XMP SENSE PG AVDD AVDD sg13_hv_pmos w=1u l=2u  $ pull-up, a copy of the reference
XMS SENSE DVDD VSS VSS sg13_hv_nmos w=1u l=1u  $ 12 uA at 1.08 V, ss, -40 C
XMK SENSE SENSEB AVDD AVDD sg13_hv_pmos w=0.3u l=20u  $ keeper once DVDD is gone, 1.4 uA at ss, an eighth of XMS; one device, as the node between two in series floated above AVDD

* output buffer
XMI1P SENSEB SENSE AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u  $ minimum logic
XMI1N SENSEB SENSE VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum logic
XMI2P LOST SENSEB AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ drives three small gates
XMI2N LOST SENSEB VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ drives three small gates
.ends dvdd_detector
