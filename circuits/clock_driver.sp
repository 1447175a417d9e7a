* Sampling switch clock driver
.subckt clock_driver CLKH TFH ENH TRK TRKE TRKY TRKB TRKBL KICK FRC PARK PARKB AVDD VSS

* invert track force
XMTFP TFB TFH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ minimum logic
XMTFN TFB TFH VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum logic

* decode normal track
* PARKB, not ENH, enables the clock. It lags ENH by two inverters, so at wake-up
* TFB falls before it rises and no track pulse slips out ahead of forced track.
XMA1P TRKN CLKH AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ NAND3 pull-up, one input
XMA2P TRKN PARKB AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ NAND3 pull-up, one input
XMA3P TRKN TFB AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ NAND3 pull-up, one input
XMA1N TRKN CLKH NA1 VSS sg13_hv_nmos w=1.5u l=0.45u  $ clock nearest the output for the fastest fall
XMA2N NA1 TFB NA2 VSS sg13_hv_nmos w=1.5u l=0.45u  $ three-high stack
XMA3N NA2 PARKB VSS VSS sg13_hv_nmos w=1.5u l=0.45u  $ PARKB at the rail, so its fall at power-down pulls on both inner nodes and neither dips far below VSS

* Phase order
* TRKY, KICK, TRKB and TRK never overlap. Hold starts with TRK and TRKY
* falling, then KICK rising, then TRKB rising, then TRKBL rising once the
* switch is off. Track starts with TRKB and TRKBL falling, then TRKY rising,
* then KICK falling, then TRK rising. TRK and TRKB wait for
* KICK through their gates. KICK itself follows TRKN through four stages with
* no feedback, because a loop through KICK left the operating point of some
* benches unsolved, and TRK and TRKY need one stage at hold entry.

* drive TRK
XMT1P NT1 TRKN AVDD AVDD sg13_hv_pmos w=2u l=0.4u  $ NOR2, TRKN at the rail so NT1 never floats at AVDD under a rising KICK
XMT2P TRK KICK NT1 AVDD sg13_hv_pmos w=2u l=0.4u  $ NOR2, series pull-up
XMT1N TRK TRKN VSS VSS sg13_hv_nmos w=1u l=0.45u  $ falling TRK opens the pass and block pull-downs first
XMT2N TRK KICK VSS VSS sg13_hv_nmos w=1u l=0.45u  $ NOR2 pull-down

* drive TRKE, early track
XMEP TRKE TRKN AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ two small gates of load, and no faster, because KICK must fall after TRKY rises
XMEN TRKE TRKN VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ two small gates of load

* drive TRKY, track with TRKB released
* XMIN and the gate pre-charge wait for TRKB, so XMB1 has let the bottom plate
* go before XMIN ties it to the input. Waiting for TRKBL instead put TRKY's
* rise beside KICK's fall, which pushed the gate and the charge gate 0.3 V
* below VSS.
XMY1P TRKY TRKB NY1 AVDD sg13_hv_pmos w=2u l=0.4u  $ NOR2, series pull-up
XMY2P NY1 TRKN AVDD AVDD sg13_hv_pmos w=2u l=0.4u  $ NOR2, series pull-up
XMY1N TRKY TRKB VSS VSS sg13_hv_nmos w=1u l=0.45u  $ NOR2 pull-down
XMY2N TRKY TRKN VSS VSS sg13_hv_nmos w=1u l=0.45u  $ NOR2 pull-down

* drive KICK
* KICK stays low in forced track, where the pass gate sits at the input and a
* falling KICK would push it below VSS.
XMK1P NK1 FRC AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u  $ NOR2, series pull-up
XMK2P KCKA TRKE NK1 AVDD sg13_hv_pmos w=1.5u l=0.4u  $ NOR2, series pull-up
XMK1N KCKA TRKE VSS VSS sg13_hv_nmos w=0.3u l=1.2u  $ weak, so KICK falls after TRKY has risen at track entry, and pushes no floating node below VSS
XMK2N KCKA FRC VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ NOR2 pull-down
XMK4P KCKB KCKA AVDD AVDD sg13_hv_pmos w=2u l=0.4u  $ taper stage
XMK4N KCKB KCKA VSS VSS sg13_hv_nmos w=1u l=0.45u  $ taper stage
XMK5P KICK KCKB AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=2  $ drives the two 37 fF kick capacitors
XMK5N KICK KCKB VSS VSS sg13_hv_nmos w=4u l=0.45u  $ drives the two 37 fF kick capacitors

* drive TRKB
XMH1P HOLDN TRKN AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u  $ NAND3 pull-up, rising HOLDN starts track
XMH2P HOLDN KICK AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u  $ NAND3 pull-up
XMH3P HOLDN FRCN AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u  $ NAND3 pull-up
XMH1N HOLDN KICK NH1 VSS sg13_hv_nmos w=2u l=0.45u  $ KICK nearest the output, it rises last at hold entry
XMH2N NH1 TRKN NH2 VSS sg13_hv_nmos w=2u l=0.45u  $ three-high stack
XMH3N NH2 FRCN VSS VSS sg13_hv_nmos w=2u l=0.45u  $ three-high stack
XMB2P TRKB HOLDN AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3  $ rising TRKB is the sampling edge, drives the gate pull-downs of both switches
XMB2N TRKB HOLDN VSS VSS sg13_hv_nmos w=4u l=0.45u  $ half the pull-up, the falling edge starts track

* drive TRKBL, late hold
* TRKBL recharges the top plate (XMCT, which opens XMCH) only after the
* switch is off, so that charge never meets the sample. It rises a slow
* inverter after TRKB and falls with HOLDN, one stage after track starts, so
* CHG is free before the gate is boosted. The starving device sits below the
* switching one, because a long device switched by TRKB pushed HOLDD 0.57 V
* below VSS through its own gate capacitance when TRKB fell.
XMD1P HOLDD TRKB AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=3  $ the rising edge is not timed; wide, so it holds HOLDD up against the fall of TRKB and TRKBL at track entry
XMD1N HOLDD TRKB NDS VSS sg13_hv_nmos w=0.3u l=0.45u  $ short, so the edges of TRKB couple little into HOLDD
XMDS NDS AVDD VSS VSS sg13_hv_nmos w=0.3u l=8u  $ starved, about 10 uA into the load below
XMDC VSS HOLDD VSS VSS sg13_hv_nmos w=8u l=4u ng=2  $ about 50 fF, so the wiring couples little into HOLDD; TRKBL rises about 33 ns after TRKB at tt, well after the switch is off
XML1P NL1 HOLDN AVDD AVDD sg13_hv_pmos w=2u l=0.4u  $ NOR2, HOLDN at the rail so NL1 is held in track
XML2P TRKBL HOLDD NL1 AVDD sg13_hv_pmos w=2u l=0.4u  $ NOR2, the late input nearest the output
XML1N TRKBL HOLDN VSS VSS sg13_hv_nmos w=2u l=0.45u  $ track entry, TRKBL falls with TRKB
XML2N TRKBL HOLDD VSS VSS sg13_hv_nmos w=1u l=0.45u  $ NOR2 pull-down

* decode forced track
XMF1P FRCN TFH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ NAND2 pull-up
XMF2P FRCN ENH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ NAND2 pull-up
XMF1N FRCN TFH NF1 VSS sg13_hv_nmos w=0.6u l=0.45u  $ two-high stack
XMF2N NF1 ENH VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ two-high stack
XMF3P FRC FRCN AVDD AVDD sg13_hv_pmos w=1u l=0.4u  $ static mode line
XMF3N FRC FRCN VSS VSS sg13_hv_nmos w=1u l=0.45u  $ holds FRC at VSS against the phases' coupling while clocked

* decode power-down
XMP1P PARK ENH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ static mode line
XMP1N PARK ENH VSS VSS sg13_hv_nmos w=1u l=0.45u  $ holds PARK at VSS against the phases' coupling while clocked
XMP2P PARKB PARK AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u  $ static mode line
XMP2N PARKB PARK VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ static mode line
.ends
