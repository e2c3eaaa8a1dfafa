# magic sources a file named on its command line only when it ends in .tcl
source [file join [file dirname [info script]] draw.test]
