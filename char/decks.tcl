# ngspice decks: one per table (a switching pin in one side state) and one for leakage

namespace eval char::decks {
    # Same numerical options as signoff's own re-simulation, so that both see the same waves.
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    # An output that has not settled after this many doublings of the wait fails the run.
    variable tries 5
    variable settle_share 0.01
}

proc char::decks::node {port} {
    return [string tolower $port]
}

proc char::decks::header {title corner models netlist command} {
    variable options
    set lines [list "* $title, made by: $command"]
    lappend lines ".lib \"$models/cornerMOSlv.lib\" mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option $options"
    lappend lines ".include \"$netlist\""
    return $lines
}

proc char::decks::instance {name ports} {
    set nodes [lmap port $ports {node $port}]
    return "xdut [join $nodes] $name"
}

proc char::decks::supplies {ports vdd} {
    set lines {}
    foreach port $ports {
        switch -- [char::cells::supply $port] {
            power { lappend lines "vsup_[node $port] [node $port] 0 $vdd" }
            ground { lappend lines "vsup_[node $port] [node $port] 0 0" }
        }
    }
    return $lines
}

proc char::decks::power_source {ports} {
    foreach port $ports {
        if {[char::cells::supply $port] eq "power"} {
            return "vsup_[node $port]"
        }
    }
    error "no supply port among [join $ports]"
}

proc char::decks::ground_source {ports} {
    foreach port $ports {
        if {[char::cells::supply $port] eq "ground"} {
            return "vsup_[node $port]"
        }
    }
    error "no ground port among [join $ports]"
}

# ngspice takes a vector of one element as a scalar that cannot be indexed, so every
# vector gets a spare last element that no loop reaches.
proc char::decks::vector {name values} {
    return [list "compose $name values [join $values] 0"]
}

# The columns that a table deck echoes on each "point I J" line, in order.
proc char::decks::columns {outputs} {
    set found {tries settled}
    foreach output $outputs {
        lappend found delay_rise_in($output) slew_rise_in($output) delay_fall_in($output) slew_fall_in($output)
    }
    lappend found energy_rise_in energy_fall_in ground_rise_in ground_fall_in charge_rise_in charge_fall_in
    return $found
}

# table: cell, ports, netlist, pin, side (dict of other inputs and levels), outputs (dict of output and
# {level with pin high} {level with pin low}), slews in ns, loads in pF, resistance (ohm) for the first wait
proc char::decks::table {table corner models command} {
    variable tries
    variable settle_share
    dict with table {}
    set vdd [dict get $corner vdd]
    set held [join [lmap {other level} $side {string cat $other = $level}] " "]
    set title "$cell, $pin switching[expr {$held eq "" ? "" : " with $held"}], corner [dict get $corner name]"
    set lines [header $title $corner $models $netlist $command]
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $ports $vdd]
    dict for {other level} $side {
        lappend lines "vin_[node $other] [node $other] 0 [expr {$level * $vdd}]"
    }
    set in [node $pin]
    lappend lines "vin_$in $in 0 pwl(0 0 1 0)"
    foreach output [dict keys $outputs] {
        lappend lines "cload_[node $output] [node $output] 0 1f"
    }

    lappend lines .control
    lappend lines {*}[vector slews [lmap slew $slews {expr {$slew * 1e-9}}]]
    lappend lines {*}[vector loads [lmap load $loads {expr {$load * 1e-12}}]]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set supply [power_source $ports]
    lappend lines "let i = 0" "while i lt [llength $slews]" "let j = 0" "while j lt [llength $loads]"
    lappend lines "let slew = slews\[i\]" "let load = loads\[j\]"

    # ramp: a straight 0-100% edge of slew / 0.6, so that 20-80% takes the index slew
    lappend lines "let ramp = slew / 0.6"
    lappend lines "let wait = 200p + 2 * ramp + $resistance * load"
    lappend lines "let tries = 0" "let settled = 0"
    lappend lines "while (settled eq 0) and (tries lt $tries)"
    lappend lines "let ta = 20p" "let tb = ta + ramp + wait" "let tend = tb + ramp + wait"
    lappend lines "let ta2 = ta + ramp" "let tb2 = tb + ramp" "let tmax = ramp / 10"
    lappend lines "if tmax gt 20p" "let tmax = 20p" "end"
    lappend lines "alter @vin_$in\[pwl\] = \[ 0 0 \$&ta 0 \$&ta2 $vdd \$&tb $vdd \$&tb2 0 \]"
    foreach output [dict keys $outputs] {
        lappend lines "alter cload_[node $output] = \$&load"
    }
    lappend lines "let tstop = 1.001 * tend + 1p" "tran 0.1p \$&tstop 0 \$&tmax"
    lappend lines "let settled = 1"
    set tolerance [expr {$settle_share * $vdd}]
    dict for {output levels} $outputs {
        set out [node $output]
        lassign $levels after_rise after_fall
        lappend lines "meas tran at_b_$out find v($out) at=\$&tb" "meas tran at_end_$out find v($out) at=\$&tend"
        lappend lines "if abs(at_b_$out - [expr {$after_rise * $vdd}]) gt $tolerance" "let settled = 0" "end"
        lappend lines "if abs(at_end_$out - [expr {$after_fall * $vdd}]) gt $tolerance" "let settled = 0" "end"
    }
    lappend lines "let tries = tries + 1"
    lappend lines "if (settled eq 0) and (tries lt $tries)" "let wait = 2 * wait" "destroy all" "end"
    lappend lines "end"

    # delay and slew of each output, for the pin rising (after ta) and falling (after tb)
    set echoed {$&i $&j $&tries $&settled}
    set index 0
    dict for {output levels} $outputs {
        set out [node $output]
        foreach {edge start pin_word after} [list a ta rise [lindex $levels 0] b tb fall [lindex $levels 1]] {
            set goes [expr {$after ? "rise" : "fall"}]
            lappend lines "meas tran d${index}$edge trig v($in) val=$half td=\$&$start $pin_word=1 targ v($out) val=$half td=\$&$start $goes=1"
            if {$goes eq "rise"} {
                lappend lines "meas tran s${index}$edge trig v($out) val=$low td=\$&$start rise=1 targ v($out) val=$high td=\$&$start rise=1"
            } else {
                lappend lines "meas tran s${index}$edge trig v($out) val=$high td=\$&$start fall=1 targ v($out) val=$low td=\$&$start fall=1"
            }
            append echoed " \$&d${index}$edge \$&s${index}$edge"
        }
        incr index
    }

    # Energy of each half as the supply gives it and as ground takes it, and the input's charge,
    # each less the standing current of the state that the half ends in
    set ground [ground_source $ports]
    foreach {edge from to} {a ta tb b tb tend} {
        lappend lines "meas tran qs$edge integ i($supply) from=\$&$from to=\$&$to"
        lappend lines "meas tran is$edge find i($supply) at=\$&$to"
        lappend lines "meas tran qg$edge integ i($ground) from=\$&$from to=\$&$to"
        lappend lines "meas tran ig$edge find i($ground) at=\$&$to"
        lappend lines "let ground$edge = $vdd * (qg$edge - ig$edge * ($to - $from))"
        lappend lines "meas tran qi$edge integ i(vin_$in) from=\$&$from to=\$&$to"
        lappend lines "meas tran ii$edge find i(vin_$in) at=\$&$to"
        lappend lines "let energy$edge = -$vdd * (qs$edge - is$edge * ($to - $from))"
        lappend lines "let charge$edge = abs(qi$edge - ii$edge * ($to - $from))"
    }
    append echoed { $&energya $&energyb $&grounda $&groundb $&chargea $&chargeb}
    lappend lines "echo \"point $echoed\" >> results.txt"
    lappend lines "destroy all" "let j = j + 1" "end" "let i = i + 1" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# leakage: cell, ports, netlist, inputs, outputs, states (list of dicts of input levels)
proc char::decks::leakage {leakage corner models command} {
    dict with leakage {}
    set vdd [dict get $corner vdd]
    set lines [header "$cell, leakage by input state, corner [dict get $corner name]" $corner $models $netlist $command]
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $ports $vdd]
    foreach input $inputs {
        lappend lines "vin_[node $input] [node $input] 0 dc 0"
    }
    lappend lines .control "option gmin=1e-15"
    foreach input $inputs {
        set levels [lmap state $states {expr {[dict get $state $input] * $vdd}}]
        lappend lines {*}[vector level_[node $input] $levels]
    }
    lappend lines "let k = 0" "while k lt [llength $states]"
    foreach input $inputs {
        set in [node $input]
        lappend lines "let now = level_$in\[k\]" "alter vin_$in dc = \$&now"
    }
    # Gate leakage that an input at VDD feeds is the cell's too, so input sources count.
    lappend lines op "let power = -$vdd * i([power_source $ports])"
    foreach input $inputs {
        set in [node $input]
        lappend lines "let power = power - level_$in\[k\] * i(vin_$in)"
    }
    set echoed {$&k $&power}
    foreach output $outputs {
        lappend lines "let out_[node $output] = v([node $output])"
        append echoed " \$&out_[node $output]"
    }
    lappend lines "echo \"state $echoed\" >> results.txt" "destroy all" "let k = k + 1" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}
