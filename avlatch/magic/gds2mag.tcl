# gds2mag.tcl: read a cell's GDS into Magic and save it as the committed .mag view (DR-7).
# Run: CELL=av_c2_1 GDS=build/gds/av_c2_1.gds MAGDIR=build/mag \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc avlatch/magic/gds2mag.tcl
# Mask hints keep the drawn hvtp, nsdm, psdm and npc strips, which Magic would otherwise regrow
# around each device and so break the kit's edge contract; the timestamp is fixed so that a
# rebuilt .mag equals the committed one.

proc fail {msg} {
    puts stderr "gds2mag: $::env(CELL): $msg"
    quit -noprompt
    exit 1
}

foreach var {CELL GDS MAGDIR} {
    if {![info exists ::env($var)]} { fail "environment variable $var is not set" }
}
set cell $::env(CELL)
if {![file readable $::env(GDS)]} { fail "no GDS at $::env(GDS)" }

gds maskhints yes
gds flatten yes
if {[catch {gds read $::env(GDS)} msg]} { fail "gds read failed: $msg" }
if {[lsearch [cellname list allcells] $cell] < 0} { fail "the GDS has no cell $cell" }
load $cell
# the .mag's header: what made it (a .mag has no comments, so a cell property carries it)
property GENERATOR "avlatch/magic/gds2mag.tcl from [file tail $::env(GDS)]; do not edit"
cellname timestamp $cell 1
# MAGDIR is a scratch folder: avlatch.views moves the file into place only after a clean run
if {[catch {save [file join $::env(MAGDIR) $cell]} msg]} { fail "save failed: $msg" }
quit -noprompt
