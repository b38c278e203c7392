# HELVA path timing in OpenSTA

# Take the library, the case's files, its ports and its tied inputs from HELVA
set library $env(HELVA_LIBERTY)
set netlist $env(HELVA_VERILOG)
set top $env(HELVA_TOP)
set constraints $env(HELVA_SDC)
set parasitics $env(HELVA_SPEF)
set from $env(HELVA_FROM)
set to $env(HELVA_TO)
set sides $env(HELVA_SIDES)
set arcs $env(HELVA_ARCS)
set nets $env(HELVA_NETS)
set paths $env(HELVA_PATHS)

# Read the case
read_liberty $library
read_verilog $netlist
link_design $top

# Take commands and reports in ns and pF, the units of the SDC, whatever the library's units
set_cmd_units -time ns -capacitance pF
read_sdc $constraints

# Set no wire-load model. OpenSTA leaves the library's default_wire_load unused unless
# set_wire_load_model names one, and every net carries its wire in the SPEF.
read_spef $parasitics

# Hold every tied input at its level
foreach {pin level} $sides {
    set_case_analysis $level [get_pins $pin]
}

# Disable each stage's edge of the other sense. OpenSTA 3.1 drops that edge's delay under the tied
# inputs but still takes the greater of both edges' slews at the output, so an xnor2_1 or mux2i_1 S
# stage would pass the slew of its other side state to the next stage.
foreach {pin sense} $arcs {
    foreach edge [get_timing_edges -from [get_pins $pin]] {
        if {[get_property $edge sense] != $sense} {
            set_disable_timing $edge
        }
    }
}

# Report the nets asked for
foreach net $nets {
    puts "helva-sta: net $net"
    report_net -digits 6 $net
}

# Report the path for a rising, then a falling input
if {$paths} {
    foreach {edge option} {rise -rise_from fall -fall_from} {
        puts "helva-sta: path $edge"
        report_checks -unconstrained $option [get_ports $from] -to [get_ports $to] -fields {slew cap input_pins} -digits 6 -no_line_splits
    }
}
puts "helva-sta: done"
