* Louvik macro, transistor view
* The schematic that the drawn macro is matched against: the analog level,
* the sequencer's supply cell and the registers as the stock flow routed
* them, typed from its final netlist by make layout.
.include louvik_boundary.sp
.include sequencer_supply.sp
.include louvik_gates.sp
.include ../build/gds/wake_sequencer_core.sp

.subckt louvik INP INN OUTP OUTN IBIAS CLK PD READY AVDD DVDD VSS
XMACRO INP INN OUTP OUTN IBIAS CLK PD READY AVDD DVDD VSS louvik_gates
.ends louvik
