* Louvik track-and-hold macro
.include louvik_boundary.sp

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

* Bridges at the sequencer
* Equal thresholds keep unknown states out of the RTL, where a 0 to x to 1
* edge would count twice.
.model louvik_bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model louvik_bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
