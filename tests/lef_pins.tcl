# Reads the kit's technology LEF and a cell's LEF with OpenROAD and prints the cell's macro and pins (tests/lef_openroad.rs).
foreach name {TECH_LEF CELL_LEF MACRO} {
    if {![info exists ::env($name)]} {
        puts stderr "lef_pins: $name is not set"
        exit 2
    }
}

foreach file [list $::env(TECH_LEF) $::env(CELL_LEF)] {
    if {![file readable $file]} {
        puts stderr "lef_pins: $file: no such file"
        exit 1
    }
    if {[catch {read_lef $file} message]} {
        puts stderr "lef_pins: read_lef $file: $message"
        exit 1
    }
}

set db [ord::get_db]
set master [$db findMaster $::env(MACRO)]
if {$master eq "NULL"} {
    puts stderr "lef_pins: no macro $::env(MACRO) in $::env(CELL_LEF)"
    exit 1
}

# Sizes in database units, with the units per micron last
set dbu [[$db getTech] getDbUnitsPerMicron]
puts "macro [$master getName] [$master getType] [$master getWidth] [$master getHeight] $dbu"
foreach mterm [$master getMTerms] {
    set box [$mterm getBBox]
    puts "pin [$mterm getName] [$mterm getIoType] [$mterm getSigType] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
exit 0
