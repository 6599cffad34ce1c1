# Magic runner for the layout tests

namespace eval magic_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs [dict create]
}

# Draw a cell in Magic, write GDS, read it back as sign-off does, and check it
#
# draw is Tcl run inside Magic after every primitive is loaded. Returns a
# dict of the DRC count and the extracted netlist; a run that fails, prints
# no count or writes no netlist raises an error. Runs are kept by cell name.
proc magic_run::layout {cell draw} {
    variable root
    variable runs
    if {[dict exists $runs $cell]} {
        return [dict get $runs $cell]
    }
    set folder [file join $root build tests layout $cell]
    file delete -force $folder
    file mkdir $folder

    # Draw and write GDS
    set draw_script [file join $folder draw.tcl]
    set channel [open $draw_script w]
    puts $channel [string map [list @ROOT@ $root @FOLDER@ $folder @CELL@ $cell @DRAW@ $draw] {
        set failed [catch {
            cd {@FOLDER@}
            foreach primitive [glob {@ROOT@/prims/*.tcl}] { source $primitive }
            snap internal
            cellname rename (UNNAMED) @CELL@
            load @CELL@
            @DRAW@
            select top cell
            gds write @CELL@.gds
        } message]
        if {$failed} { puts "layout run failed: $message" }
        quit -noprompt
    }]
    close $channel

    # Read it back, extract, then run the full DRC
    set check_script [file join $folder check.tcl]
    set channel [open $check_script w]
    puts $channel [string map [list @FOLDER@ $folder @CELL@ $cell] {
        set failed [catch {
            cd {@FOLDER@}
            gds read @CELL@.gds
            load @CELL@
            select top cell
            # Extract before the full DRC, which stops Magic from seeing the poly resistors
            extract all
            ext2spice lvs
            ext2spice
            drc style drc(full)
            drc check
            drc catchup
            puts "drc total = [drc list count total]"
        } message]
        if {$failed} { puts "layout run failed: $message" }
        quit -noprompt
    }]
    close $channel

    puts "running Magic on $cell in $folder"
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [exec magic -dnull -noconsole -rcfile $magicrc $draw_script < /dev/null 2>@1]
    append log \n [exec magic -dnull -noconsole -rcfile $magicrc $check_script < /dev/null 2>@1]
    set channel [open [file join $folder magic.log] w]
    puts $channel $log
    close $channel
    if {[regexp -line {^layout run failed: .*$} $log failure]} {
        error $failure
    }
    if {![regexp -line {^drc total = (\d+)$} $log -> count]} {
        error "Magic printed no DRC count for $cell (log in $folder)"
    }
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no netlist for $cell (log in $folder)"
    }
    set channel [open $netlist]
    set spice [read $channel]
    close $channel
    if {![string match "*.subckt $cell*" $spice]} {
        error "the netlist of $cell holds no subcircuit $cell"
    }
    set devices [llength [lsearch -all -regexp [split $spice \n] {^X}]]
    puts "Magic on $cell: $count DRC errors, $devices devices extracted"
    set result [dict create drc $count spice $spice]
    dict set runs $cell $result
    return $result
}
