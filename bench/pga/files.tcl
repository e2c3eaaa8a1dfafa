# set caller before sourcing: the word that starts every refusal
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] gen load.tcl]

proc fail {message} {
    puts stderr "$::caller: $message"
    exit 2
}

proc read_text {path} {
    if {[catch {oshmatch::read_text $path file} text]} {
        fail $text
    }
    return $text
}

proc number {text} {
    return [oshmatch::number $text]
}
