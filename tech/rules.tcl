# SG13G2 design rules, read from the kit

package require json

namespace eval rules {
    variable magic {}
    variable table {}
    variable layers {}
    variable files {}
    variable notes {}
    variable devices {}

    # Magic rule kinds and their value field
    variable kinds {width 2 spacing 3 surround 3 overhang 3 extend 3 area 2 widespacing {}}
}

# kit paths
proc rules::KitFile {root which} {
    switch -- $which {
        magic { return [file join $root libs.tech magic ihp-sg13g2-drc.tech] }
        json  { return [file join $root libs.tech klayout tech drc rule_decks sg13g2_tech_default.json] }
        lef   { return [file join $root libs.ref sg13g2_stdcell lef sg13g2_tech.lef] }
        devices { return [file join $root libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json] }
    }
}

proc rules::larger {first second} {
    expr {$second > $first ? $second : $first}
}

# Magic DRC tech
proc rules::ReadMagic {path} {
    variable kinds
    set found {}
    set notes {}
    set scale ""

    foreach {first line} [MagicLines [common::read_file $path "Magic DRC tech"]] {
        lassign [MagicFields $path $first $line] fields message unclosed
        set kind [lindex $fields 0]
        if {$kind eq "scalefactor"} {
            set scale [lindex $fields 1]
            continue
        }
        if {![dict exists $kinds $kind]} continue

        # rule name
        set named [MagicNames $message]
        set name [lindex $named 0]
        if {[llength $named] != 1 || ![regexp {^[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9_]+$} $name]} {
            if {[llength $named]} {
                lappend notes "line $first $kind ([join $named {) (}]) skipped, not one rule"
            }
            continue
        }

        # The npn and Schottky area lines stand for a length times a width,
        # so their number is not the value of the rule they name.
        if {$kind eq "area" && ![regexp -nocase {\marea\M} $message]} {
            lappend notes "line $first area ($name) skipped, it states a length"
            continue
        }

        set value [MagicValue $path $first $kind $fields $name]
        if {$unclosed} {
            lappend notes "line $first $kind ($name) has no closing quote, read to the end of the line as Magic does"
        }
        set found [KeepLargest $found $name $value [list $first $kind $value]]
    }

    # Magic reads these numbers in units of lambda over the scalefactor, and
    # the kit's lambda is 10 nm, so only scalefactor 10 gives nm.
    if {$scale ne "10"} {
        error "rules: $path has no \"scalefactor 10\" line, so its distances are not in nm"
    }
    if {![dict size $found]} {
        error "rules: $path holds no named width, spacing, surround, overhang, extend, area or widespacing rule"
    }
    list $found $notes
}

# Magic drops every line that starts with "#", even one inside a
# continuation, so we do the same before joining backslash lines.
proc rules::MagicLines {text} {
    set lines {}
    set number 0
    set continued 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string index [string trimleft $line] 0] eq "#"} continue
        if {!$continued} {
            set first $number
            set joined ""
        }
        if {[string index $line end] eq "\\"} {
            append joined [string range $line 0 end-1]
            set continued 1
            continue
        }
        append joined $line
        set continued 0
        lappend lines $first $joined
    }
    return $lines
}

# fields, message, and whether the quote is left open
proc rules::MagicFields {path first line} {
    set quote [string first \" $line]
    if {$quote < 0} {
        return [list [regexp -all -inline {\S+} $line] "" 0]
    }
    set fields [regexp -all -inline {\S+} [string range $line 0 $quote-1]]
    set message [string range $line $quote+1 end]
    set close [string first \" $message]
    if {$close < 0} {
        return [list $fields $message 1]
    }
    if {[string trim [string range $message $close+1 end]] ne ""} {
        error "rules: $path line $first has text after its message"
    }
    list $fields [string range $message 0 $close-1] 0
}

# Brackets without a rule name, such as "(recommended)", do not count
proc rules::MagicNames {message} {
    set named {}
    foreach {whole inner} [regexp -all -inline {\(([^()]*)\)} $message] {
        if {[regexp {[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9_]} $inner]} {
            lappend named [string trim $inner]
        }
    }
    return $named
}

# value in um, or um^2 for an area
proc rules::MagicValue {path first kind fields name} {
    variable kinds
    set at [dict get $kinds $kind]

    # A widespacing line may give a length after its width.
    if {$kind eq "widespacing"} {
        set at [expr {[regexp {^\d+$} [lindex $fields 3]] ? 5 : 4}]
    }
    set raw [lindex $fields $at]
    if {![regexp {^\d+$} $raw]} {
        error "rules: $path line $first, $kind rule for $name has no whole-number value where \"$raw\" stands"
    }
    scan $raw %d raw
    if {$kind eq "area"} {
        return [expr {$raw / 1.0e6}]
    }
    expr {$raw / 1000.0}
}

# largest value of a name, with every line that gave one
proc rules::KeepLargest {found name value line} {
    set key [string tolower $name]
    set used $value
    set lines {}
    if {[dict exists $found $key]} {
        set name [dict get $found $key name]
        set used [larger $value [dict get $found $key value]]
        set lines [dict get $found $key lines]
    }
    lappend lines $line
    dict set found $key [dict create name $name value $used lines $lines]
    return $found
}

# KLayout rule table
proc rules::ReadJson {path} {
    set text [common::read_file $path "rule table"]

    if {[catch {json::json2dict $text} data]} {
        error "rules: rule table $path is not valid JSON ($data)"
    }

    # The tcllib parser ignores whatever follows the first value, so text
    # after the closing brace is caught here.
    if {[string index [string trimright $text] end] ne "\}"} {
        error "rules: rule table $path is not valid JSON (text after the closing brace)"
    }
    if {[catch {dict get $data drc_rules} entries] || [catch {dict size $entries}]} {
        error "rules: rule table $path has no \"drc_rules\" object"
    }
    set found {}
    set notes {}

    # The table writes Mim_a where the Magic tech writes MIM.a, so names are
    # kept in lower case and matched without regard to case.
    dict for {key raw} $entries {
        regsub {_} $key . name
        if {![string is double -strict $raw]} {
            lappend notes "$key skipped, its value \"$raw\" is not a number"
            continue
        }
        dict set found [string tolower $name] [dict create name $name value [expr {double($raw)}]]
    }
    if {![dict size $found]} {
        error "rules: rule table $path holds no numeric rule"
    }
    list $found $notes
}

# technology LEF
proc rules::ReadLef {path} {
    set text [common::read_file $path "technology LEF"]
    set found {}
    set layer ""
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$layer eq ""} {
            regexp -nocase {^LAYER\s+([^\s;]+)$} $line -> layer
            set body ""
            continue
        }
        if {![regexp -nocase {^END\s+(\S+)$} $line -> name] || $name ne $layer} {
            append body " " $line
            continue
        }

        # statements of one layer
        set entry {}
        foreach statement [split $body \;] {
            set words [regexp -all -inline {\S+} $statement]
            set keyword [string toupper [lindex $words 0]]
            set values [lrange $words 1 end]
            switch -- $keyword {
                TYPE      { dict set entry type [string toupper [lindex $values 0]] }
                DIRECTION { dict set entry direction [string toupper [lindex $values 0]] }
                PITCH     { dict set entry pitch $values }
                WIDTH     { if {[llength $values] == 1} { dict set entry width [lindex $values 0] } }
                DCCURRENTDENSITY {
                    if {[string toupper [lindex $values 0]] eq "AVERAGE" && [llength $values] == 2} {
                        dict set entry current [lindex $values 1]
                    }
                }
            }
        }
        if {[dict exists $entry current]} {
            set number [dict get $entry current]
            if {![string is double -strict $number] || $number <= 0} {
                error "rules: technology LEF $path gives $layer the DCCURRENTDENSITY \"$number\""
            }
            dict set entry current [expr {double($number)}]
        }
        if {[dict exists $entry type] && [dict get $entry type] eq "CUT"} {
            dict set found $layer [dict filter $entry key type current]
        } elseif {[dict exists $entry type] && [dict get $entry type] eq "ROUTING"} {
            # A two-value PITCH is x then y, and a horizontal layer's tracks step in y.
            if {[dict exists $entry pitch]} {
                set pitch [dict get $entry pitch]
                if {[llength $pitch] == 2 && [dict exists $entry direction] && [dict get $entry direction] eq "HORIZONTAL"} {
                    set pitch [lindex $pitch 1]
                }
                dict set entry pitch [lindex $pitch 0]
            }
            foreach field {pitch width} {
                if {![dict exists $entry $field]} continue
                set number [dict get $entry $field]
                if {![string is double -strict $number]} {
                    error "rules: technology LEF $path gives $layer the [string toupper $field] \"$number\""
                }
                dict set entry $field [expr {double($number)}]
            }
            dict set found $layer $entry
        }
        set layer ""
    }
    if {![dict exists $found Metal1 pitch]} {
        error "rules: technology LEF $path gives no PITCH for Metal1"
    }
    return $found
}

proc rules::load {args} {
    variable magic
    variable table
    variable layers
    variable files
    variable notes

    set options [common::options $args {-kit "" -json "" -magic "" -lef ""} {} \
        "usage: rules::load ?-kit root? ?-magic path? ?-json path? ?-lef path?"]

    # kit root, unless every file is given
    set root [dict get $options -kit]
    set needed [expr {$root ne ""}]
    foreach which {magic json lef} {
        if {[dict get $options -$which] eq ""} { set needed 1 }
    }
    if {$needed} {
        if {$root eq ""} {
            if {![info exists ::env(PDK_ROOT)]} {
                error "rules::load: PDK_ROOT is not set and no -kit was given"
            }
            set root [file join $::env(PDK_ROOT) ihp-sg13g2]
        }
        if {![file isdirectory $root]} {
            error "rules::load: kit root $root does not exist"
        }
    }
    set paths {}
    foreach which {magic json lef} {
        set path [dict get $options -$which]
        if {$path eq ""} {
            set path [KitFile $root $which]
        }
        dict set paths $which $path
    }

    # Read everything before replacing the loaded set, so a failed load
    # leaves the earlier rules in place.
    lassign [ReadMagic [dict get $paths magic]] new_magic magic_notes
    lassign [ReadJson [dict get $paths json]] new_table json_notes
    set new_layers [ReadLef [dict get $paths lef]]

    set magic $new_magic
    set table $new_table
    set layers $new_layers
    set files $paths
    set notes [dict create magic $magic_notes json $json_notes]
    return
}

# Device ranges of the kit's transistor PCells, as a dict of type (n, p) and
# wmin, wmax (um a finger), lmin, lmax (um) and ngmax. The parameter table is
# read once a path and kept.
proc rules::device_range {{path ""}} {
    variable devices
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "rules: PDK_ROOT is not set, so the kit's device ranges cannot be read"
        }
        set path [KitFile [file join $::env(PDK_ROOT) ihp-sg13g2] devices]
    }
    if {[dict exists $devices $path]} {
        return [dict get $devices $path]
    }
    set text [common::read_file $path "device parameter table"]
    if {[catch {json::json2dict $text} data] || [catch {dict get $data techParams} parameters]
            || [catch {dict size $parameters}]} {
        error "rules: device parameter table $path has no \"techParams\" object"
    }
    set range {}
    foreach {type prefix} {n nmos p pmos} {
        foreach {key name} {wmin minW wmax maxW lmin minL lmax maxL ngmax maxNG} {
            set field ${prefix}_$name
            if {![dict exists $parameters $field]} {
                error "rules: device parameter table $path has no $field"
            }
            set raw [dict get $parameters $field]
            if {$key eq "ngmax"} {
                if {![string is integer -strict $raw] || $raw < 1} {
                    error "rules: $field in $path is '$raw', not a whole number"
                }
                dict set range $type $key $raw
            } elseif {[regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)u$} $raw -> number]} {
                dict set range $type $key [expr {double($number)}]
            } else {
                error "rules: $field in $path is '$raw', not a length in um"
            }
        }
    }
    dict set devices $path $range
    return $range
}

proc rules::Lookup {name} {
    variable magic
    variable table
    variable files
    if {![dict size $files]} {
        error "rules: no rules loaded, call rules::load first"
    }
    set key [string tolower $name]
    set held {}
    if {[dict exists $magic $key]} { dict set held magic [dict get $magic $key value] }
    if {[dict exists $table $key]} { dict set held json [dict get $table $key value] }
    if {![dict size $held]} {
        error "rules: rule $name is in neither [dict get $files magic] nor [dict get $files json]"
    }
    return $held
}

proc rules::get {name} {
    set values [dict values [Lookup $name]]
    set value [lindex $values 0]
    foreach other [lrange $values 1 end] {
        set value [larger $value $other]
    }
    return $value
}

proc rules::source {name} {
    set held [Lookup $name]
    if {[dict size $held] == 1} {
        return [lindex [dict keys $held] 0]
    }
    set from_magic [dict get $held magic]
    set from_json [dict get $held json]
    if {abs($from_magic - $from_json) < 1e-9} {
        return both
    }
    expr {$from_magic > $from_json ? "magic" : "json"}
}

proc rules::Layer {layer field} {
    variable layers
    if {![dict exists $layers $layer $field]} {
        error "rules: the technology LEF gives no [string toupper $field] for routing layer $layer"
    }
    dict get $layers $layer $field
}

proc rules::pitch {layer} { Layer $layer pitch }
proc rules::width {layer} { Layer $layer width }
proc rules::direction {layer} { Layer $layer direction }

# average current limit: mA per um of width on a routing layer, mA per cut on a cut layer
proc rules::current {layer} {
    variable layers
    if {![dict exists $layers $layer current]} {
        error "rules: the technology LEF gives no DCCURRENTDENSITY for layer $layer"
    }
    dict get $layers $layer current
}

proc rules::report {path} {
    variable magic
    variable table
    variable layers
    variable files
    variable notes
    if {![dict size $files]} {
        error "rules: no rules loaded, call rules::load first"
    }

    # compare the two sources
    set shared 0
    set differ {}
    set magic_only {}
    set spelled {}
    dict for {key entry} $magic {
        if {![dict exists $table $key]} {
            lappend magic_only [dict get $entry name]
            continue
        }
        incr shared
        set other [dict get $table $key]
        if {[dict get $entry name] ne [dict get $other name]} {
            lappend spelled "[dict get $entry name] (magic), [dict get $other name] (json)"
        }
        set from_magic [dict get $entry value]
        set from_json [dict get $other value]
        if {abs($from_magic - $from_json) >= 1e-9} {
            lappend differ [format "%-12s %10s %10s %10s" [dict get $entry name] \
                $from_magic $from_json [larger $from_magic $from_json]]
        }
    }

    # rules with several values
    set several {}
    dict for {key entry} $magic {
        set values [lsort -unique -real [lmap line [dict get $entry lines] {lindex $line 2}]]
        if {[llength $values] > 1} {
            set where [lmap line [dict get $entry lines] {format "%s on line %s" [lindex $line 2] [lindex $line 0]}]
            lappend several "[dict get $entry name]  [join $where {, }]"
        }
    }
    if {[llength $magic_only]} {
        set magic_only [list [join [lsort -dictionary $magic_only] " "]]
    }

    set lines {}
    lappend lines "Rule sources"
    lappend lines [format "magic  %4d rules   %s" [dict size $magic] [dict get $files magic]]
    lappend lines [format "json   %4d rules   %s" [dict size $table] [dict get $files json]]
    lappend lines [format "lef    %4d layers  %s" [dict size $layers] [dict get $files lef]]
    lappend lines ""
    lappend lines "Both sources hold $shared rules and disagree on [llength $differ]. The larger value is used."
    if {[llength $differ]} {
        lappend lines "" "Disagreements (um, or um^2 for areas)"
        lappend lines [format "%-12s %10s %10s %10s" rule magic json used]
        lappend lines {*}[lsort -dictionary $differ]
    }
    foreach {title body} [list \
            "Rules with several values in the Magic tech (the largest is kept)" $several \
            "Names spelled differently in the two sources" $spelled \
            "Rules held only by the Magic tech" $magic_only \
            "Notes on the Magic tech" [dict get $notes magic] \
            "Notes on the rule table" [dict get $notes json]] {
        lappend lines "" $title
        if {[llength $body]} {
            lappend lines {*}$body
        } else {
            lappend lines none
        }
    }

    file mkdir [file dirname $path]
    common::write_file $path "[join $lines \n]\n"
    return
}
