# HELVA cell extraction in Magic

# Take the cell and the netlist kind (c or rc) from HELVA
set cell $env(HELVA_CELL)
set kind $env(HELVA_KIND)

if {[catch {
    # Read the layout from the run folder
    load $cell
    select top cell

    # Extract devices and coupling capacitance
    extract all

    # Split nets into resistor networks
    if {$kind eq "rc"} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }

    # Write every capacitor, however small
    ext2spice lvs
    ext2spice cthresh 0
    if {$kind eq "rc"} {
        ext2spice extresist on
    }
    ext2spice -o $cell.spice
} message]} {
    puts "helva-extract-error: $message"
    quit -noprompt
}

puts "helva-extract-done"
quit -noprompt
