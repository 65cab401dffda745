# ------------------------------------------------------------------------------
# io.tcl    Pin sides of the Cotbin logic
# ------------------------------------------------------------------------------

# The word outputs go to the 16:4 tree alone, and its quarter-word window
# leaves their registers about 0.9 ns at the slow corner. They sit together
# and in bit order on one edge, so that the placer keeps their registers
# beside the pins.
set word_pins {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend word_pins "word_out\[$bit\]"
}
set_io_pin_constraint -pin_names $word_pins -region left:* -group -order
