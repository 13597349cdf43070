# rows of numbers from an ngspice wrdata file: frequency, then a real part and, for a complex
# vector, an imaginary part
proc wrdata_rows {path count} {
    if {![file readable $path]} {
        error "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number has [llength $fields] fields, not $count"
        }
        lappend rows [lmap field $fields {wake::link::number $field "$path line $number field"}]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}
