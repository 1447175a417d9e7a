# LEF abstract of the macro
# Run as: magic -dnull -noconsole -T ihp-sg13g2.tech layout/lef.tcl
# with GDS, CELL and LEF in the environment.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
# The port command needs a box, though it finds each port by its name
box 0 0 0 0
# Direction and use of each pin, from the Ports table of the datasheet, so
# that a place-and-route tool reads AVDD and DVDD as power and VSS as ground.
# Magic only warns on a name that it does not find; the views' test fails on
# a pin without both.
foreach {pin direction use} {
  INP   input  analog   INN   input  analog   IBIAS input  analog
  OUTP  output analog   OUTN  output analog
  CLK   input  signal   PD    input  signal   READY output signal
  AVDD  inout  power    DVDD  inout  power    VSS   inout  ground
} {
  port $pin class $direction
  port $pin use $use
}
lef write $::env(LEF) -hide
quit -noprompt
