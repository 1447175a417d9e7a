* Sampling switch clock driver
.subckt clock_driver CLKH TFH ENH TRK TRKB FRC FRCB PARK PARKB AVDD VSS

* invert track force
XMTFP TFB TFH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ minimum logic
XMTFN TFB TFH VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum logic

* decode normal track
XMA1P TRKN CLKH AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ NAND3 pull-up, one input
XMA2P TRKN ENH AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ NAND3 pull-up, one input
XMA3P TRKN TFB AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ NAND3 pull-up, one input
XMA1N TRKN CLKH NA1 VSS sg13_hv_nmos w=1.5u l=0.45u  $ clock nearest the output for the fastest fall
XMA2N NA1 ENH NA2 VSS sg13_hv_nmos w=1.5u l=0.45u  $ three-high stack
XMA3N NA2 TFB VSS VSS sg13_hv_nmos w=1.5u l=0.45u  $ three-high stack

* drive TRK
XMT1P TRK TRKN AVDD AVDD sg13_hv_pmos w=4u l=0.4u  $ two switches of gate load
XMT1N TRK TRKN VSS VSS sg13_hv_nmos w=2u l=0.45u  $ falling TRK releases the X pull-downs

* drive TRKB
XMB1P TRKI TRKN AVDD AVDD sg13_hv_pmos w=4u l=0.4u  $ taper stage
XMB1N TRKI TRKN VSS VSS sg13_hv_nmos w=2u l=0.45u  $ taper stage
XMB2P TRKB TRKI AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3  $ rising TRKB is the sampling edge, drives the gate pull-downs of both switches
XMB2N TRKB TRKI VSS VSS sg13_hv_nmos w=4u l=0.45u  $ half the pull-up, the falling edge starts track

* decode forced track
XMF1P FRCN TFH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ NAND2 pull-up
XMF2P FRCN ENH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ NAND2 pull-up
XMF1N FRCN TFH NF1 VSS sg13_hv_nmos w=0.6u l=0.45u  $ two-high stack
XMF2N NF1 ENH VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ two-high stack
XMF3P FRC FRCN AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ static mode line
XMF3N FRC FRCN VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ static mode line
XMF4P FRCB FRC AVDD AVDD sg13_hv_pmos w=2u l=0.4u  $ feeds the pull-down stacks
XMF4N FRCB FRC VSS VSS sg13_hv_nmos w=1u l=0.45u  $ feeds the pull-down stacks

* decode power-down
XMP1P PARK ENH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ static mode line
XMP1N PARK ENH VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ static mode line
XMP2P PARKB PARK AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ static mode line
XMP2N PARKB PARK VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ static mode line
.ends
