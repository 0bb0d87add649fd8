# Liberty functions, read, evaluated and printed as Verilog

namespace eval char::logic {}

# Precedence follows OpenSTA's reader: ! and ' bind tightest, then ^, then
# & * and juxtaposition, then | and +.
proc char::logic::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $text]
    set position 0
    set tree [Or $tokens position]
    if {$position < [llength $tokens]} {
        error "cannot read the function \"$text\" at \"[lindex $tokens $position]\""
    }
    return $tree
}

proc char::logic::Or {tokens position_name} {
    upvar 1 $position_name position
    set tree [And $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [And $tokens position]]
    }
    return $tree
}

proc char::logic::And {tokens position_name} {
    upvar 1 $position_name position
    set tree [Xor $tokens position]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set tree [list and $tree [Xor $tokens position]]
    }
    return $tree
}

proc char::logic::Xor {tokens position_name} {
    upvar 1 $position_name position
    set tree [Unary $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [Unary $tokens position]]
    }
    return $tree
}

proc char::logic::Unary {tokens position_name} {
    upvar 1 $position_name position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [Unary $tokens position]]
    }
    if {$token eq "("} {
        set tree [Or $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "unbalanced parentheses in a function"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list var $token]
    } else {
        error "unexpected \"$token\" in a function"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

# value for a dict of pin levels
proc char::logic::value {tree levels} {
    switch -- [lindex $tree 0] {
        const { return [lindex $tree 1] }
        var {
            set name [lindex $tree 1]
            if {![dict exists $levels $name]} {
                error "the function reads $name, which is no input of the cell"
            }
            return [dict get $levels $name]
        }
        not { return [expr {![value [lindex $tree 1] $levels]}] }
        and { return [expr {[value [lindex $tree 1] $levels] && [value [lindex $tree 2] $levels]}] }
        or  { return [expr {[value [lindex $tree 1] $levels] || [value [lindex $tree 2] $levels]}] }
        xor { return [expr {[value [lindex $tree 1] $levels] ^ [value [lindex $tree 2] $levels]}] }
    }
    error "bad function tree $tree"
}

proc char::logic::names {tree} {
    switch -- [lindex $tree 0] {
        const { return {} }
        var { return [list [lindex $tree 1]] }
        not { return [names [lindex $tree 1]] }
    }
    return [lsort -unique [concat [names [lindex $tree 1]] [names [lindex $tree 2]]]]
}

proc char::logic::verilog {tree} {
    switch -- [lindex $tree 0] {
        const { return "1'b[lindex $tree 1]" }
        var { return [lindex $tree 1] }
        not { return "~[Operand [lindex $tree 1]]" }
        and { set operator & }
        or { set operator | }
        xor { set operator ^ }
    }
    return "[Operand [lindex $tree 1]] $operator [Operand [lindex $tree 2]]"
}

proc char::logic::Operand {tree} {
    set text [verilog $tree]
    if {[lindex $tree 0] in {and or xor}} {
        return "($text)"
    }
    return $text
}

# every input state, first pin most significant
proc char::logic::states {pins} {
    set found {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set at 0} {$at < $count} {incr at} {
            dict set levels [lindex $pins $at] [expr {($code >> ($count - 1 - $at)) & 1}]
        }
        lappend found $levels
    }
    return $found
}

# "when" of a state, such as "A&!B"
proc char::logic::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# "when" of any of several states, such as "(A&!B)|(!A&B)"
proc char::logic::any_when {states} {
    if {[llength $states] == 1} {
        return [when [lindex $states 0]]
    }
    return [join [lmap state $states {string cat ( [when $state] )}] |]
}

# the same as an sdf_cond, such as "A == 1'b1 && B == 1'b0"
proc char::logic::sdf_cond {states} {
    set terms [lmap state $states {
        join [lmap {pin level} $state {string cat $pin " == 1'b" $level}] " && "
    }]
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [join [lmap term $terms {string cat ( $term )}] " || "]
}
