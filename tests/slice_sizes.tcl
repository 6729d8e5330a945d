# Riot's sizes of the committed slice into a file, made once by tests/all.tcl for every test file.
source [file join [file dirname [info script]] common.tcl]
riot::write_files [dict create [lindex $argv 0] [riot::write::sizes_file [slice_sizes]]]
file delete -force [::tcltest::temporaryDirectory]
