# set caller before sourcing: the word that starts every refusal

proc fail {message} {
    puts stderr "$::caller: $message"
    exit 2
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# a plain decimal number (not nan or inf)
proc number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}
