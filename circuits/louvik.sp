* Louvik track-and-hold macro
.include louvik_analog.sp

.subckt louvik INP INN OUTP OUTN IBIAS CLK PD READY AVDD DVDD VSS

* Wake-up sequencer
* The sequencer runs as RTL in Icarus through d_cosim, so its own supply
* current and its switched supply are not in this level. louvik_gates is
* the transistor view, with the synthesised sequencer as kit cells, and the
* wakeup bench's power-down deck runs it.
* The vectors of d_cosim list the most significant bit first.
ADIN [PD CLK] [pd_d clk_d] louvik_bridge_in
ASEQ [pd_d clk_d] [ready_d track_force_d bias_en_d clk_gated_d] null wake_sequencer
ADOUT [ready_d track_force_d bias_en_d clk_gated_d] [ready_a track_force_a bias_en_a clk_gated_a] louvik_bridge_out

XBND INP INN OUTP OUTN IBIAS ready_a track_force_a bias_en_a clk_gated_a READY AVDD DVDD VSS louvik_boundary
.ends louvik

.subckt louvik_boundary INP INN OUTP OUTN IBIAS READY_A TRACK_FORCE_A BIAS_EN_A CLK_GATED_A READY AVDD DVDD VSS

* Boundary buffers
XBCLK CLKD CLK_GATED_A DVDD VSS sg13g2_buf_1
XBEN BIAS_END BIAS_EN_A DVDD VSS sg13g2_buf_1
XBTF TRACK_FORCED TRACK_FORCE_A DVDD VSS sg13g2_buf_1
XBRDY READY READY_A DVDD VSS sg13g2_buf_2

* Analog level
XANA INP INN OUTP OUTN IBIAS CLKD BIAS_END TRACK_FORCED AVDD DVDD VSS louvik_analog
.ends louvik_boundary

* Bridges at the sequencer
* Equal thresholds keep unknown states out of the RTL, where a 0 to x to 1
* edge would count twice.
.model louvik_bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model louvik_bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
