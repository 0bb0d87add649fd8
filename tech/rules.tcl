# Rule reader for the SG13G2 Magic DRC tech, KLayout rule table and technology LEF

package require json

namespace eval rules {
    variable magic {}
    variable table {}
    variable layers {}
    variable files {}
    variable notes {}

    # rule kinds read from the Magic tech, with the field that holds the value
    variable kinds {width 2 spacing 3 surround 3 overhang 3 extend 3 area 2 widespacing {}}
}

# kit paths
proc rules::KitFile {root which} {
    switch -- $which {
        magic { return [file join $root libs.tech magic ihp-sg13g2-drc.tech] }
        json  { return [file join $root libs.tech klayout tech drc rule_decks sg13g2_tech_default.json] }
        lef   { return [file join $root libs.ref sg13g2_stdcell lef sg13g2_tech.lef] }
    }
}

proc rules::ReadText {path what} {
    if {![file isfile $path]} {
        error "rules: $what file $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc rules::larger {first second} {
    expr {$second > $first ? $second : $first}
}

# Magic DRC tech
proc rules::ReadMagic {path} {
    variable kinds
    set text [ReadText $path "Magic DRC tech"]
    set found {}
    set notes {}
    set scale ""
    set logical ""
    set continued 0
    set number 0

    # Magic drops every line that starts with "#", even one inside a
    # continuation, so we do the same before joining backslash lines.
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string index [string trimleft $line] 0] eq "#"} continue
        if {!$continued} {
            set first $number
            set logical ""
        }
        if {[string index $line end] eq "\\"} {
            append logical [string range $line 0 end-1]
            set continued 1
            continue
        }
        append logical $line
        set continued 0

        # fields and message
        set quote [string first \" $logical]
        set close -1
        set message ""
        if {$quote < 0} {
            set fields [regexp -all -inline {\S+} $logical]
        } else {
            set fields [regexp -all -inline {\S+} [string range $logical 0 $quote-1]]
            set message [string range $logical $quote+1 end]
            set close [string first \" $message]
            if {$close >= 0} {
                if {[string trim [string range $message $close+1 end]] ne ""} {
                    error "rules: $path line $first has text after its message"
                }
                set message [string range $message 0 $close-1]
            }
        }
        set kind [lindex $fields 0]
        if {$kind eq "scalefactor"} {
            set scale [lindex $fields 1]
            continue
        }
        if {![dict exists $kinds $kind]} continue

        # One bracket of the message must hold a rule name and nothing else.
        # Brackets without a name, such as "(recommended)", do not count.
        set named {}
        foreach {whole inner} [regexp -all -inline {\(([^()]*)\)} $message] {
            if {[regexp {[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9_]} $inner]} {
                lappend named [string trim $inner]
            }
        }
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

        # value field
        set at [dict get $kinds $kind]
        if {$kind eq "widespacing"} {
            set at [expr {[regexp {^\d+$} [lindex $fields 3]] ? 5 : 4}]
        }
        set raw [lindex $fields $at]
        if {![regexp {^\d+$} $raw]} {
            error "rules: $path line $first, $kind rule for $name has no whole-number value where \"$raw\" stands"
        }
        scan $raw %d raw
        if {$kind eq "area"} {
            set value [expr {$raw / 1.0e6}]
        } else {
            set value [expr {$raw / 1000.0}]
        }
        if {$quote >= 0 && $close < 0} {
            lappend notes "line $first $kind ($name) has no closing quote, read to the end of the line as Magic does"
        }

        # keep the largest value of a name and every line that gave one
        set key [string tolower $name]
        set used $value
        set lines {}
        if {[dict exists $found $key]} {
            set name [dict get $found $key name]
            set used [larger $value [dict get $found $key value]]
            set lines [dict get $found $key lines]
        }
        lappend lines [list $first $kind $value]
        dict set found $key [dict create name $name value $used lines $lines]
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

# KLayout rule table
proc rules::ReadJson {path} {
    set text [ReadText $path "rule table"]

    if {[catch {json::json2dict $text} data]} {
        error "rules: rule table $path is not valid JSON ($data)"
    }

    # tcllib stops after the first value and ignores whatever follows it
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
    set text [ReadText $path "technology LEF"]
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
            }
        }
        if {[dict exists $entry type] && [dict get $entry type] eq "ROUTING"} {
            # a two-value PITCH is x then y, and tracks of a horizontal layer step in y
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

    set options {-kit "" -json "" -magic "" -lef ""}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "rules::load: unknown option \"$option\", expected -kit, -json, -magic or -lef"
        }
        dict set options $option $value
    }
    if {[llength $args] % 2} {
        error "rules::load: option \"[lindex $args end]\" has no value"
    }

    # kit root, needed unless every file is given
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
    lassign [ReadMagic [dict get $paths magic]] newMagic magicNotes
    lassign [ReadJson [dict get $paths json]] newTable jsonNotes
    set newLayers [ReadLef [dict get $paths lef]]

    set magic $newMagic
    set table $newTable
    set layers $newLayers
    set files $paths
    set notes [dict create magic $magicNotes json $jsonNotes]
    return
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
    set fromMagic [dict get $held magic]
    set fromJson [dict get $held json]
    if {abs($fromMagic - $fromJson) < 1e-9} {
        return both
    }
    expr {$fromMagic > $fromJson ? "magic" : "json"}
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
    set magicOnly {}
    set spelled {}
    dict for {key entry} $magic {
        if {![dict exists $table $key]} {
            lappend magicOnly [dict get $entry name]
            continue
        }
        incr shared
        set other [dict get $table $key]
        if {[dict get $entry name] ne [dict get $other name]} {
            lappend spelled "[dict get $entry name] (magic), [dict get $other name] (json)"
        }
        set fromMagic [dict get $entry value]
        set fromJson [dict get $other value]
        if {abs($fromMagic - $fromJson) >= 1e-9} {
            lappend differ [format "%-12s %10s %10s %10s" [dict get $entry name] \
                $fromMagic $fromJson [larger $fromMagic $fromJson]]
        }
    }

    # rules named on more than one Magic line with unequal values
    set several {}
    dict for {key entry} $magic {
        set values [lsort -unique -real [lmap line [dict get $entry lines] {lindex $line 2}]]
        if {[llength $values] > 1} {
            set where [lmap line [dict get $entry lines] {format "%s on line %s" [lindex $line 2] [lindex $line 0]}]
            lappend several "[dict get $entry name]  [join $where {, }]"
        }
    }
    if {[llength $magicOnly]} {
        set magicOnly [list [join [lsort -dictionary $magicOnly] " "]]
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
            "Rules held only by the Magic tech" $magicOnly \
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
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return
}
