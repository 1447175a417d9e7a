# LEF abstract of a drawn cell
# Run as: magic -dnull -noconsole -T ihp-sg13g2.tech layout/lef.tcl
# with GDS, CELL and LEF in the environment.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
lef write $::env(LEF) -hide
quit -noprompt
