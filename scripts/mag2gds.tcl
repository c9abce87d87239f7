# Magic views back to GDS, one file a block
#
# Loads the cell named in the environment variable CELL from $MAG_DIR and writes it, with every
# cell below it, to $GDS_OUT, as signoff does before it checks a layout.

if {![info exists ::env(CELL)] || ![info exists ::env(MAG_DIR)] || ![info exists ::env(GDS_OUT)]} {
    puts "Error: set CELL, MAG_DIR and GDS_OUT"
    quit -noprompt
}
if {![file exists [file join $::env(MAG_DIR) $::env(CELL).mag]]} {
    puts "Error: [file join $::env(MAG_DIR) $::env(CELL).mag] is missing"
    quit -noprompt
}

drc off
addpath $::env(MAG_DIR)
load $::env(CELL)
select top cell
expand
gds write $::env(GDS_OUT)
puts "MAG2GDS DONE"
quit -noprompt
