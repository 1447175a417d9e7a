* Louvik with the sequencer as kit cells
.include louvik.sp
.include ../build/rtl/wake_sequencer_gates.sp

.subckt louvik_cells INP INN OUTP OUTN IBIAS CLK PD READY AVDD DVDD VSS
XSEQ CLK PD clk_gated bias_en track_force ready_a DVDD VSS wake_sequencer_gates
XBND INP INN OUTP OUTN IBIAS ready_a track_force bias_en clk_gated READY AVDD DVDD VSS louvik_boundary
.ends louvik_cells
