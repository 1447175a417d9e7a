* Louvik with its sequencer as kit cells
* The transistor view of the macro: the sequencer's supply cell and the
* registers as the stock flow routed them, in place of the RTL of the louvik
* subcircuit, so the supply current includes the logic's own. The always-on
* gates drive the level shifters and READY themselves, as drawn, where the
* RTL view has the boundary buffers.
.subckt louvik_gates INP INN OUTP OUTN IBIAS CLK PD READY AVDD DVDD VSS
XSUP CLK PD clk_gated bias_en track_force READY vddl pdl gclk bias_en_l track_force_l ready_core DVDD VSS
+ sequencer_supply
XSEQ bias_en_l gclk pdl ready_core track_force_l vddl VSS wake_sequencer_core
XANA INP INN OUTP OUTN IBIAS clk_gated bias_en track_force AVDD DVDD VSS louvik_analog
.ends louvik_gates
