* Louvik differential core
.include bootstrap_switch.sp
.include cap_array.sp
.include follower.sp
.include bias_mirror.sp

.subckt louvik_core INP INN OUTP OUTN IBIAS TRK TRKE TRKY TRKB TRKBL KICK FRC PARK PARKB AVDD VSS

* Sampling switches, cross-coupled dummies
XSWP INP INN SP TRK TRKE TRKY TRKB TRKBL KICK FRC PARK AVDD VSS bootstrap_switch
XSWN INN INP SN TRK TRKE TRKY TRKB TRKBL KICK FRC PARK AVDD VSS bootstrap_switch

* Sampling and load capacitors
XCAP SP SN OUTP OUTN VSS cap_array

* Followers
XFP SP OUTP VBP PARK AVDD VSS follower
XFN SN OUTN VBP PARK AVDD VSS follower

* Bias
XBIAS IBIAS VBP PARK PARKB AVDD VSS bias_mirror

.ends louvik_core
