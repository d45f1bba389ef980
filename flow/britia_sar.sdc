# ----------------------------------------------------------------------------
# britia_sar.sdc: timing of the trim logic at 10 MHz
# ----------------------------------------------------------------------------
current_design britia_sar

# bench clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# The strobe clkc = clk & en leaves as a clock for the comparator, so it is a
# generated clock on its port. The comparator's q is launched by it.
create_generated_clock -name clkc -source [get_ports clk] -combinational [get_ports clkc]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides within 25 ns of the strobe (the comparator delay
# row) and no sooner than 2 ns (2.5 ns at fast_cold).
set_input_delay -clock clkc -max 25.0 [get_ports cmp]
set_input_delay -clock clkc -min 2.0  [get_ports cmp]

# The bench's reset comes from the clk domain. Its release is safe at any
# phase, so removal is not checked: the synchroniser's second stage absorbs
# its first stage going metastable, and every other register's D equals its
# reset value until the synchroniser releases.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0  [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The DAC's code must arrive within 10 ns to leave the loop its settling time.
set_output_delay -clock clk -max [expr {$period - 10.0}] [get_ports {dac[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {dac[*] done}]

# The strobe gate's enable must settle while clk is low at the gate. OpenSTA
# infers no clock-gating check here, because no register follows the gate, so
# the check is a data check on the gate's pins, found by tracing clkc back
# through the output buffers.
proc strobe_source {net} {
    while {1} {
        set port [get_ports -quiet -of_objects $net -filter "direction == input"]
        if {$port ne ""} {
            return [get_full_name $port]
        }
        set driver [get_pins -of_objects $net -filter "direction == output"]
        set cell [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return $cell
        }
        set net [get_nets -of_objects $inputs]
    }
}

set strobe_gate [strobe_source [get_nets clkc]]
foreach pin [get_pins -of_objects $strobe_gate -filter "direction == input"] {
    if {[strobe_source [get_nets -of_objects $pin]] eq "clk"} {
        set strobe_clock $pin
    } else {
        set strobe_enable $pin
    }
}
set_data_check -rise_from $strobe_clock -to $strobe_enable -setup 0.1
set_data_check -fall_from $strobe_clock -to $strobe_enable -hold 0.1

# The enable is launched by the falling edge, checked against the next rise
# and its own fall.
set_multicycle_path -setup 1 -through $strobe_enable
set_multicycle_path -hold -1 -through $strobe_enable
