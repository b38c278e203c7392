# HELVA mapping check in Yosys

# Take the library, the design, its top module and the kit's cell models from HELVA
set library $env(HELVA_LIBERTY)
set design $env(HELVA_DESIGN)
set top $env(HELVA_TOP)
set models $env(HELVA_MODELS)

# Convert the library afresh on every run, because the SCL cache can serve a file rewritten within the same second
yosys libcache -scl -disable

# Keep the design as written for the proofs
yosys read_verilog $design
yosys prep -flatten -top $top
yosys design -stash gold

# Flatten with no scope cells, which would stay in the netlist beside the library's cells
yosys read_liberty -lib $library
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten -noscopeinfo
yosys synth -top $top

# Map with plain map, because the default script's &nf crashes ABC on a library without a buffer
yosys abc -liberty $library -script "+strash;map"
yosys opt_clean
yosys log "helva-map: mapped"
yosys stat -liberty $library
yosys design -stash gate

# Prove the netlist equal to the design with each cell taken as the library's function, then as the kit's model
foreach proof {liberty kit} {
    yosys design -reset
    yosys design -copy-from gold -as gold $top
    yosys design -copy-from gate -as gate $top
    if {$proof eq "liberty"} {
        yosys read_liberty $library
    } else {
        yosys read_verilog $models
    }
    yosys flatten gate
    yosys equiv_make gold gate equiv
    yosys hierarchy -top equiv
    yosys equiv_simple
    yosys equiv_induct
    yosys log "helva-map: proof $proof"
    yosys equiv_status -assert
}
yosys log "helva-map: done"
