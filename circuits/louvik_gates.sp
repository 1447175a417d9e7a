* Louvik with its sequencer as kit cells
* The transistor view of the macro: the synthesised sequencer on its
* switched supply in place of the RTL of the louvik subcircuit, so the
* supply current includes the logic's own.
.subckt louvik_gates INP INN OUTP OUTN IBIAS CLK PD READY AVDD DVDD VSS
XSEQ CLK PD clk_gated bias_en track_force ready_l DVDD VSS sequencer_supply
XBND INP INN OUTP OUTN IBIAS ready_l track_force bias_en clk_gated READY AVDD DVDD VSS louvik_boundary
.ends louvik_gates
