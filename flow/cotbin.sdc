# ------------------------------------------------------------------------------
# cotbin.sdc    Constraints of the Cotbin logic in the stock flow
# ------------------------------------------------------------------------------

current_design cotbin_logic

set period 4.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty -setup 0.10 [get_clocks clock]
set_clock_uncertainty -hold  0.05 [get_clocks clock]

# on-chip variation, 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set register_inputs [get_ports {reset reg_select reg_write reg_address[*] reg_write_data[*]}]
set decisions       [get_ports {term_decision duty_decision}]
set register_reads  [get_ports {reg_read_data[*] reg_error}]
set words           [get_ports {word_out[*]}]
set codes           [get_ports {tap_pre[*] tap_main[*] tap_post[*] term_legs[*] dcc_code[*] term_swap duty_swap}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $register_inputs $decisions]
set_load 0.020 $words
set_load 0.010 [concat $register_reads $codes]

# Before the tree this gives -clock clock; after it, a reference pin at the
# mean clock arrival of the registers, because the register host and the
# 16:4 tree take the same clock as the logic.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# register host on the same clock, with reads combinational inside one cycle
set_input_delay  {*}$outside -max 1.2 $register_inputs
set_input_delay  {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 1.2 $register_reads
set_output_delay {*}$outside -min 0.0 $register_reads

# The comparators are clocked with the logic and may take 3.5 ns from the
# edge to a settled decision.
set_input_delay  {*}$outside -max 3.5 $decisions
set_input_delay  {*}$outside -min 0.1 $decisions

# The 16:4 tree takes each word half a period after its launch. The data
# must stay a quarter of the word clear of that edge on both sides.
set_output_delay {*}$outside -clock_fall -max [expr {0.25 * $period}] $words
set_output_delay {*}$outside -clock_fall -min [expr {-0.25 * $period}] $words

# A code or swap change is followed by at least four settle cycles before
# the next decision. Holding it to one period leaves the replica and the
# comparator three of them.
set_output_delay {*}$outside -max 0.0 $codes
set_output_delay {*}$outside -min 0.0 $codes

# ------------------------------------------------------------------------------
# Word path
# ------------------------------------------------------------------------------

# Generator and precoder registers load only on the word strobe, every other
# cycle, and so do their loads in the precoder, serializer and checker, so
# those paths get two cycles. The serializer's upper half and the checker are
# no starts: the lower half takes the upper half in the cycle after each
# strobe, and a clear or an inserted error reaches the checker in any cycle.
foreach group {generator coder serializer verifier} {
    if {![llength [get_cells $group.*]]} {
        error "no registers of $group in the netlist"
    }
}
set word_starts [get_cells {generator.* coder.*}]
set word_ends   [get_cells {generator.* coder.* serializer.* verifier.*}]
set_multicycle_path -setup 2 -from $word_starts -to $word_ends
set_multicycle_path -hold  1 -from $word_starts -to $word_ends
