# Metal4 straps and tap columns of a routed block, for tests/platform.test

# Run as: CAMUX_ODB=block.odb CAMUX_TAP=camux_tap_1 openroad -no_init -exit tests/power_grid.tcl
if {[catch {read_db $::env(CAMUX_ODB)} message]} {
    puts "power_grid: cannot read $::env(CAMUX_ODB): $message"
    exit 1
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    puts "power_grid: $::env(CAMUX_ODB) holds no block"
    exit 1
}
puts "dbu [$block getDbUnitsPerMicron]"

# strap boxes, one line per distinct box
set seen {}
foreach net [$block getNets] {
    if {![$net isSpecial]} continue
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if {[$wire isVia] || [[$wire getTechLayer] getName] ne "Metal4"} continue
            set line "strap [$net getName] [$wire xMin] [$wire xMax] [$wire yMin] [$wire yMax]"
            if {$line ni $seen} {
                lappend seen $line
                puts $line
            }
        }
    }
}

foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $::env(CAMUX_TAP)} {
        set box [$inst getBBox]
        puts "tap [$box xMin] [$box xMax] [$box yMin]"
    }
}
puts "power_grid: done"
