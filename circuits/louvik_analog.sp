* Louvik analog level
.include louvik_core.sp
.include clock_driver.sp
.include level_shifter.sp
.include dvdd_detector.sp

.subckt louvik_analog INP INN OUTP OUTN IBIAS CLKD BIAS_END TRACK_FORCED AVDD DVDD VSS

* Logic supply detector
XDET DVDD LOST AVDD VSS dvdd_detector

* Level shifters, DVDD to AVDD, held low while DVDD is absent
XLSCLK CLKD CLKH CLKHB LOST DVDD AVDD VSS level_shifter
XLSEN BIAS_END ENH ENHB LOST DVDD AVDD VSS level_shifter
XLSTF TRACK_FORCED TFH TFHB LOST DVDD AVDD VSS level_shifter

* Switch phases
XDRV CLKH TFH ENH TRK TRKE TRKY TRKB TRKBL KICK FRC PARK PARKB AVDD VSS clock_driver

* Core
XCORE INP INN OUTP OUTN IBIAS TRK TRKE TRKY TRKB TRKBL KICK FRC PARK PARKB AVDD VSS louvik_core
.ends louvik_analog
