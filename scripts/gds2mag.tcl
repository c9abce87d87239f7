# GDS to Magic views, one .mag a cell
#
# Reads the cells named in the environment variable CELLS, leaves first, from $GDS_DIR and
# writes each as $MAG_DIR/CELL.mag. A parent's file references its children by name only, so
# reading with noduplicates keeps the child that was read before it.

if {![info exists ::env(CELLS)] || ![info exists ::env(GDS_DIR)] || ![info exists ::env(MAG_DIR)]} {
    puts "Error: set CELLS, GDS_DIR and MAG_DIR"
    quit -noprompt
}

gds noduplicates true

# Keep the drawn nsdm, psdm and npc as mask hints. Magic otherwise derives its own implants from
# the diffusion types, and the GDS that it writes back, which signoff checks, would differ from
# build/gds.
gds maskhints yes
gds flatten false
gds readonly false

# Read each file, leaves first
foreach name $::env(CELLS) {
    set path [file join $::env(GDS_DIR) $name.gds]
    if {![file exists $path]} {
        puts "Error: $path is missing"
        quit -noprompt
    }
    gds read $path
    puts "read $name"
}

# Save every cell that was read, by bare name so that parents use their children by name
file mkdir $::env(MAG_DIR)
cd $::env(MAG_DIR)
foreach name $::env(CELLS) {
    load $name
    save $name
    puts "saved $name"
}
puts "GDS2MAG DONE"
quit -noprompt
