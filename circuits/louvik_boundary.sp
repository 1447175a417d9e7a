* Louvik boundary buffers and analog level
.include louvik_analog.sp

.subckt louvik_boundary INP INN OUTP OUTN IBIAS READY_A TRACK_FORCE_A BIAS_EN_A CLK_GATED_A READY AVDD DVDD VSS

* Boundary buffers
* They stand for the drive of the always-on gates, which take the sequencer's
* outputs to the level shifters and to READY in the drawn macro.
XBCLK CLKD CLK_GATED_A DVDD VSS sg13g2_buf_1
XBEN BIAS_END BIAS_EN_A DVDD VSS sg13g2_buf_1
XBTF TRACK_FORCED TRACK_FORCE_A DVDD VSS sg13g2_buf_1
XBRDY READY READY_A DVDD VSS sg13g2_buf_2

* Analog level
XANA INP INN OUTP OUTN IBIAS CLKD BIAS_END TRACK_FORCED AVDD DVDD VSS louvik_analog
.ends louvik_boundary
