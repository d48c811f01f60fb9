# Velsel macro placement

set tech_lef [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                  ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set macro_lef [expr {[info exists ::env(VELSEL_LEF)] ? $::env(VELSEL_LEF) : "build/lef/velsel.lef"}]
set ports {in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en ibias vdd33 vdd12 vss}
set margin 10.0

proc fail {message} {
    puts "velsel_place.tcl: FAIL $message"
    exit 1
}

# Read the kit's technology and the abstract
foreach path [list $tech_lef $macro_lef] {
    if {![file readable $path]} { fail "cannot read $path" }
}
read_lef $tech_lef
read_lef $macro_lef
set db [ord::get_db]
set master [$db findMaster velsel]
if {$master eq "NULL" || $master eq ""} { fail "$macro_lef holds no MACRO velsel" }
if {[$master getType] ne "BLOCK"} { fail "MACRO velsel is CLASS [$master getType], not BLOCK" }

# Make a die with a margin around the macro
set dbu [[$db getTech] getDbUnitsPerMicron]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip velsel_top]
set width [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set die_width [expr {$width + 2 * $margin}]
set die_height [expr {$height + 2 * $margin}]
$block setDieArea [odb::new_Rect 0 0 [expr {round($die_width * $dbu)}] [expr {round($die_height * $dbu)}]]
puts [format "velsel_place.tcl: macro %.3f x %.3f um, die %.3f x %.3f um" $width $height $die_width $die_height]

# Place the macro in the middle, unrotated
place_inst -name u_velsel -cell velsel -location [list $margin $margin] -orientation R0 -status FIRM
set inst [$block findInst u_velsel]
set placed [$inst getBBox]
set die [$block getDieArea]
if {[$placed xMin] < [$die xMin] || [$placed yMin] < [$die yMin] || [$placed xMax] > [$die xMax] || [$placed yMax] > [$die yMax]} {
    fail "u_velsel lies outside the die"
}
lassign [$inst getOrigin] origin_x origin_y
puts [format "velsel_place.tcl: u_velsel placed at (%.3f, %.3f), origin (%.3f, %.3f), %s, %s" \
          [expr {[$placed xMin] / double($dbu)}] [expr {[$placed yMin] / double($dbu)}] \
          [expr {$origin_x / double($dbu)}] [expr {$origin_y / double($dbu)}] [$inst getOrient] [$inst getPlacementStatus]]

# Print every pin shape in die coordinates, with the macro side it reaches
# The master keeps the LEF's own coordinates, so each shape is moved by the instance origin (R0 only).
set found {}
foreach mterm [$master getMTerms] {
    set name [$mterm getName]
    foreach mpin [$mterm getMPins] {
        foreach shape [$mpin getGeometry] {
            set layer [[$shape getTechLayer] getName]
            set x0 [expr {[$shape xMin] + $origin_x}]
            set y0 [expr {[$shape yMin] + $origin_y}]
            set x1 [expr {[$shape xMax] + $origin_x}]
            set y1 [expr {[$shape yMax] + $origin_y}]
            set sides {}
            if {$x0 == [$placed xMin]} { lappend sides left }
            if {$x1 == [$placed xMax]} { lappend sides right }
            if {$y0 == [$placed yMin]} { lappend sides bottom }
            if {$y1 == [$placed yMax]} { lappend sides top }
            if {$sides eq ""} { set sides inside }
            puts [format "velsel_place.tcl: pin %-6s %-7s %-7s %9.3f %9.3f %9.3f %9.3f %s" $name $layer [$mterm getSigType] \
                      [expr {$x0 / double($dbu)}] [expr {$y0 / double($dbu)}] [expr {$x1 / double($dbu)}] [expr {$y1 / double($dbu)}] \
                      [join $sides ,]]
            lappend found $name
        }
    }
}

# Check the pin list
set missing {}
foreach name $ports {
    if {$name ni $found} { lappend missing $name }
}
if {$missing ne ""} { fail "no pin [join $missing {, }] in $macro_lef" }
puts "velsel_place.tcl: all [llength $ports] pins found"
