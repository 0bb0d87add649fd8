# File, option and cell-list readers shared by the generator, characteriser, study and tests

namespace eval common {}

proc common::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what: $path cannot be read"
    }
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc common::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Options come as -key value pairs. Every key must be among the defaults or the
# required keys, and every required key must be given.
proc common::options {arguments defaults required usage} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key] && $key ni $required} {
            error "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            error "$key is needed\n$usage"
        }
    }
    return $options
}

# The cell list is a Tcl file that sets "library". It is evaluated in a safe
# interpreter of its own, so it can set nothing else in the caller.
proc common::library {path} {
    set text [read_file $path "cell list"]
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "$path cannot be evaluated: $message"
        }
        if {[catch {$reader eval {set library}} library]} {
            error "$path sets no library"
        }
        if {[catch {dict size $library}]} {
            error "$path sets a library that is not a dictionary"
        }
        return $library
    } finally {
        interp delete $reader
    }
}
