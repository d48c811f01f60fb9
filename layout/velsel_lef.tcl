# Velsel LEF abstract

# Take the GDS and the LEF path from the arguments after this script
set script_at [lsearch -glob $argv *velsel_lef.tcl]
set arguments [lrange $argv [expr {$script_at + 1}] end]
if {$script_at < 0 || [llength $arguments] != 2} {
    puts stderr "usage: magic -dnull -noconsole -rcfile MAGICRC velsel_lef.tcl GDS LEF"
    exit 2
}
lassign $arguments gds_path lef_path
set cell velsel

# Ports in the order of the .subckt line, with their LEF direction and use
set ports {
    in0 input analog   in1 input analog   in2 input analog   in3 input analog
    in4 input analog   in5 input analog   in6 input analog   in7 input analog
    out output analog
    a0 input signal    a1 input signal    a2 input signal    en input signal
    ibias input analog
    vdd33 inout power  vdd12 inout power  vss inout ground
}

proc fail {message} {
    puts stderr "velsel_lef.tcl: $message"
    exit 1
}

proc write_abstract {gds_path lef_path cell ports} {
    crashbackups stop
    drc off

    # Read the macro
    if {![file readable $gds_path]} { fail "cannot read $gds_path (run make gds)" }
    gds read $gds_path
    # Magic answers with the name, or 0 when the cell is missing
    if {[cellname list exists $cell] eq "0"} { fail "$gds_path holds no cell $cell" }
    load $cell
    select top cell
    expand

    # Check that every port came in as a port label
    foreach {name direction use} $ports {
        if {[port $name exists] ne "1"} { fail "$name is not a port label in $gds_path" }
    }

    # Number the ports as the .subckt line
    # Every port is first moved above the range, because two ports that share an index become one pin.
    set index 100
    foreach {name direction use} $ports { port $name index [incr index] }
    set index 0
    foreach {name direction use} $ports {
        port $name index [incr index]
        port $name class $direction
        port $name use $use
    }

    # Write pins on their metal and hide the rest under obstructions
    property LEFclass BLOCK
    file mkdir [file dirname $lef_path]
    file delete -force $lef_path
    lef write $lef_path -hide

    # Check the written pins
    if {![file exists $lef_path]} { fail "Magic wrote no $lef_path" }
    set handle [open $lef_path]
    set text [read $handle]
    close $handle
    foreach {name direction use} $ports {
        if {![regexp "\n *PIN $name\n(.*?)\n *END $name\n" $text -> body]} { fail "$lef_path has no PIN $name" }
        if {![regexp {LAYER (Metal2|Metal3) ;} $body -> layer]} { fail "PIN $name has no shape on Metal2 or Metal3" }
        if {![regexp "USE [string toupper $use] ;" $body]} { fail "PIN $name is not USE [string toupper $use]" }
        puts "velsel_lef.tcl: PIN $name on $layer, USE [string toupper $use]"
    }
    if {![regexp {CLASS BLOCK ;} $text]} { fail "$lef_path is not CLASS BLOCK" }
    regexp {SIZE (\S+) BY (\S+) ;} $text -> width height
    puts "velsel_lef.tcl: wrote $lef_path, $width x $height um, [expr {[llength $ports] / 3}] pins"
}

# Stop with an error status on any Tcl error, since Magic would otherwise go on and exit 0
if {[catch {write_abstract $gds_path $lef_path $cell $ports} problem]} { fail $problem }
exit 0
