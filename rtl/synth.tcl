# Wake-up sequencer synthesis

set liberty $::env(LIBERTY)
set netlist $::env(GATES_NETLIST)

# Read the kit's cells as black boxes, so the clock gate stays as instantiated
yosys read_liberty -lib $liberty
yosys read_slang rtl/wake_sequencer.sv --top wake_sequencer

# Map onto the kit's cells
# The merge after dfflibmap shares one inverter of PD among every reset.
yosys synth -top wake_sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Report and write the netlist
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr $netlist
