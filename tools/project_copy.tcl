proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a copy of the project's sources and built views under folder, for runs off the design
proc project_copy {root folder} {
    file delete -force $folder
    file mkdir $folder/build
    foreach item {ip benches meas model signoff layout crossings Makefile} {
        file copy $root/$item $folder/$item
    }
    foreach item {seq layout model} {
        if {![file isdirectory $root/build/$item]} {
            error "build/$item is missing, so run make all first"
        }
        file copy $root/build/$item $folder/build/$item
    }
    return $folder
}
