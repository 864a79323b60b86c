crashbackups stop
drc off
locking disable

foreach path [split $::env(MAG_CELLS) "\n"] {
    set cell [file tail $path]
    if {[catch {
        load $path
        gds write [file join $::env(MAG_OUT) $cell.gds]
    } problem]} {
        puts "mag_xor: $cell: $problem"
    }
}
puts "mag_xor: done"
quit -noprompt
