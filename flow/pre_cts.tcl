# Clock output before the tree
# The tree builder skips a clock net that already holds a buffer, and the
# port buffer on CLK_GATED is one, so remove it and let the tree drive the port.
set gated_net [get_nets CLK_GATED]
set port_buffers [get_cells -of_objects [get_pins -of_objects $gated_net -filter "direction == output"]]
foreach buffer $port_buffers {
  if { [string match "sg13g2_buf_*" [get_property $buffer ref_name]] } {
    puts "pre_cts: removing port buffer [get_full_name $buffer] on CLK_GATED"
    remove_buffers $buffer
  }
}
