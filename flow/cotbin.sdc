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
# Registers by their nets
# ------------------------------------------------------------------------------

# Synthesis does not name every flip-flop after its register, so registers
# of exceptions are found as the drivers of their nets.
proc register_drivers {patterns} {
    set registers {}
    foreach register [all_registers -cells] {
        lappend registers [get_full_name $register]
    }
    set found {}
    foreach net [get_nets $patterns] {
        foreach pin [get_pins -of_objects $net -filter "direction == output"] {
            set cell [get_cells -of_objects $pin]
            if {[get_full_name $cell] ni $registers} {
                error "[get_full_name $net] is driven by [get_full_name $cell], not a register"
            }
            lappend found $cell
        }
    }
    return $found
}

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

# Register host on the same clock. The port is registered on both sides, so
# these budgets start and end at the port registers of the register block.
set_input_delay  {*}$outside -max 1.2 $register_inputs
set_input_delay  {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 1.2 $register_reads
set_output_delay {*}$outside -min 0.0 $register_reads

# The comparators are clocked with the logic and may take 3.5 ns from the
# edge to a settled decision.
set decision_budget 3.5
set_input_delay  {*}$outside -max $decision_budget $decisions
set_input_delay  {*}$outside -min 0.1 $decisions

# Near balance a comparator resolves at any time relative to the edge, so
# each decision is asynchronous to the first synchroniser stage, which may
# go metastable. Its path keeps a bound without clock latency, so that a
# decision settled within the budget reaches the first stage within one
# period after it, and it has no hold check. The second stage is timed as
# usual. OpenSTA counts the reference pin's clock arrival into the input
# delay even here, so the bound is pessimistic by the tree's latency.
set first_stages [register_drivers {term_sync.stage[0] duty_sync.stage[0]}]
if {[llength $first_stages] != 2} {
    error "expected the two first synchroniser stages, found [llength $first_stages]"
}
set_max_delay -ignore_clock_latency -from $decisions -to $first_stages [expr {$decision_budget + $period}]
set_false_path -hold -from $decisions -to $first_stages

# The 16:4 tree takes each word half a period after its launch. The data
# must stay a quarter of the word clear of that edge on both sides.
set_output_delay {*}$outside -clock_fall -max [expr {0.25 * $period}] $words
set_output_delay {*}$outside -clock_fall -min [expr {-0.25 * $period}] $words

# The loops wait 11 (termination) and 41 (corrector) settle cycles after a
# code or swap change, and the comparator edge whose decision they take
# comes 7 and 37 cycles after the change. Holding the change to one period
# leaves the replica at least 6 cycles. These ports have no multicycle
# path, so no constraint value depends on the counts.
set_output_delay {*}$outside -max 0.0 $codes
set_output_delay {*}$outside -min 0.0 $codes

# ------------------------------------------------------------------------------
# Word path
# ------------------------------------------------------------------------------

# Generator and precoder registers load only on the word strobe, every other
# cycle, and so do their loads in the precoder, serializer and checker, so
# those paths get two cycles. The serializer's upper half is no start,
# because the lower half takes it in the cycle after each strobe.
foreach group {generator coder serializer verifier} {
    if {![llength [get_cells $group.*]]} {
        error "no registers of $group in the netlist"
    }
}

# The checker's mismatch bits, partial sums and word sum load on the strobe
# alone, and its count loads on the strobe only once the word sum belongs to
# a word taken since the last clear. A clear in any other cycle zeroes the
# count, but the next strobe cannot load it, so the count's own path still
# has two cycles. The history, primed and valid flags are no starts, because
# a clear or an inserted error reaches them in any cycle. The count's net
# takes its name in the top.
set checker_stages [register_drivers {verifier.word_mismatch[*] verifier.partial_errors[*]
                                      verifier.word_errors[*] error_count[*]}]
if {[llength $checker_stages] != 32 + 16 + 6 + 16} {
    error "expected 70 checker stage registers, found [llength $checker_stages]"
}

set word_starts [concat [get_cells {generator.* coder.*}] $checker_stages]
set word_ends   [concat [get_cells {generator.* coder.* serializer.* verifier.*}] $checker_stages]
set_multicycle_path -setup 2 -from $word_starts -to $word_ends
set_multicycle_path -hold  1 -from $word_starts -to $word_ends
