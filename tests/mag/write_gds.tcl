crashbackups stop
drc off
locking disable

foreach path [split $::env(MAG_CELLS) "\n"] {
    set cell [file tail $path]
    # Magic 8.3.629 warns that a mask-hint value count is not divisible by four once for each hint
    # rectangle, yet the implants it writes still equal the drawn ones
    if {[catch {
        load $path
        gds write [file join $::env(MAG_OUT) $cell.gds]
    } problem]} {
        puts "mag_xor: $cell: $problem"
    }
}
puts "mag_xor: done"
quit -noprompt
