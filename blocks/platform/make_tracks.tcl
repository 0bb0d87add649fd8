# Routing tracks on the camux8t rows

# Metal1 and the other horizontal layers sit on the template's pin tracks
# (every 0.42 um from the row edge), which both row orientations share. The
# vertical layers sit on the Metal2 pin tracks, half a site from each site edge.
source $::env(PLATFORM_DIR)/template.tcl

set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]

# offset of the first track from the die edge, in um, worked in database units
proc camux_offset {origin pitch} {
    set pitch [ord::microns_to_dbu $pitch]
    return [ord::dbu_to_microns [expr {$origin % $pitch}]]
}

set horizontal [camux_offset [expr {[$core yMin] - [$die yMin]}] $camux::m1_track_pitch]
set vertical [camux_offset [expr {[$core xMin] - [$die xMin] + [ord::microns_to_dbu $camux::m2_track_offset]}] \
    $camux::m2_track_pitch]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $vertical -x_pitch $camux::m2_track_pitch \
        -y_offset $horizontal -y_pitch $camux::m1_track_pitch
}
