# ngspice decks for tables, leakage and off capacitance

namespace eval char::decks {
    # Tighter than signoff's own re-simulation (reltol 1e-3, trtol 0.15), which is up to 3% off a
    # converged run on delay and 5% on energy. A small trtol holds the step's truncation error near
    # reltol times trtol, and the 10 ps cap brings in the energy of slow ramps. Tighter still
    # (reltol 1e-5, trtol 0.03) stopped ngspice on camux_ebufn_2 with its time step too small.
    variable reltol 1e-4
    variable trtol 0.005
    variable ramp_steps 10
    variable longest_step 10e-12
    # An output that has not settled within this many tries, the wait doubled each time, fails the run.
    variable tries 5
    variable settle_share 0.01
    # A three-state output is held at the other rail through the first conductance until just before
    # it is enabled, and at VDD/2 through the second while it is disabled for its delay. The second
    # is 0.1 ohm, so a driver moves the output by under 0.1 mV and the hold acts as an ideal source.
    # At 1000 S ngspice stalls on camux_ebufn_2 at ss.
    # A floating output in the leakage run is held through the first resistance, and a driven one
    # is left free behind the second.
    variable hold_siemens 1e-3
    variable mid_siemens 10
    variable hold_ohms 1
    variable open_ohms 1e15
    # Disable delay ends where the current that the output drives into its hold at VDD/2 has fallen
    # to this share of its enabled value.
    variable released_share 0.1
}

proc char::decks::node {port} {
    return [string tolower $port]
}

proc char::decks::options {} {
    variable reltol
    variable trtol
    return "klu method=gear reltol=$reltol chgtol=1e-16 trtol=$trtol"
}

# largest step of a transient, from its ramp
proc char::decks::Step {} {
    variable ramp_steps
    variable longest_step
    return [list "let tmax = ramp / $ramp_steps" "if tmax gt $longest_step" "let tmax = $longest_step" "end"]
}

proc char::decks::header {title corner models netlist command} {
    set lines [list "* $title, made by: $command"]
    lappend lines ".lib \"$models/cornerMOSlv.lib\" mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option [options]"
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

# start of a table deck
proc char::decks::Start {table doing corner models command} {
    dict with table {}
    set vdd [dict get $corner vdd]
    set held [join [lmap {other level} $side {string cat $other = $level}] " "]
    set title "$cell, $pin $doing[expr {$held eq "" ? "" : " with $held"}], corner [dict get $corner name]"
    set lines [header $title $corner $models $netlist $command]
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $ports $vdd]
    dict for {other level} $side {
        lappend lines "vin_[node $other] [node $other] 0 [expr {$level * $vdd}]"
    }
    return $lines
}

proc char::decks::Sweep {slews loads} {
    concat [vector slews [lmap slew $slews {expr {$slew * 1e-9}}]] [vector loads [lmap load $loads {expr {$load * 1e-12}}]]
}

# slew, load and retry loops
# The ramp is a straight 0-100% edge of slew / 0.6, so that 20-80% takes the index slew.
proc char::decks::Loops {slews loads resistance} {
    variable tries
    return [list "let i = 0" "while i lt [llength $slews]" "let j = 0" "while j lt [llength $loads]" \
        "let slew = slews\[i\]" "let load = loads\[j\]" "let ramp = slew / 0.6" \
        "let wait = 200p + 2 * ramp + $resistance * load" "let tries = 0" "let settled = 0" \
        "while (settled eq 0) and (tries lt $tries)"]
}

# columns of the "point I J" lines of a table deck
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
    set lines [Start $table switching $corner $models $command]
    set in [node $pin]
    lappend lines "vin_$in $in 0 pwl(0 0 1 0)"
    foreach output [dict keys $outputs] {
        lappend lines "cload_[node $output] [node $output] 0 1f"
    }

    lappend lines .control {*}[Sweep $slews $loads]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set supply [power_source $ports]
    lappend lines {*}[Loops $slews $loads $resistance]
    lappend lines "let ta = 20p" "let tb = ta + ramp + wait" "let tend = tb + ramp + wait"
    lappend lines "let ta2 = ta + ramp" "let tb2 = tb + ramp" {*}[Step]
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

    # delays and slews, pin rising at ta and falling at tb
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

    # energy and input charge of each half
    lappend lines {*}[Halves $ports $vdd $in $supply {a ta tb b tb tend}]
    return [table_end $lines $echoed]
}

# columns of the "point I J" lines of a three-state deck
proc char::decks::three_state_columns {outputs} {
    set found {tries settled}
    foreach output $outputs {
        lappend found enable_delay($output) enable_slew($output) disable_delay($output)
    }
    lappend found energy_enable energy_disable ground_enable ground_disable charge_enable charge_disable
    return $found
}

# table: as for a table deck, but outputs maps each three-state output to the level that the pin
# drives it to, enable is the pin level that drives them, and driven (A) is the least current that
# an enabled output must drive into its hold at VDD/2.
#
# Each point makes four edges of the pin. The first enables the outputs from the other rail, where
# a hold has kept them until 1 ps before, and gives enable delay, slew and energy. The second
# disables them with nothing but the load on them, for the disable energy. The third enables them
# again, and the hold then pins them at VDD/2. The fourth disables them. Disable delay runs from
# the pin's 50% until the current that an output drives into the hold (sourced for a 1, sunk for
# a 0) has fallen to released_share of its value just before the edge. That is the time the driver
# takes to let go of the net, so the load barely changes it.
proc char::decks::three_state {table corner models command} {
    variable tries
    variable settle_share
    variable hold_siemens
    variable mid_siemens
    variable released_share
    dict with table {}
    set vdd [dict get $corner vdd]
    set lines [Start $table "enabling and disabling" $corner $models $command]
    set in [node $pin]
    set on [expr {$enable * $vdd}]
    set off [expr {(1 - $enable) * $vdd}]
    lappend lines "vin_$in $in 0 pwl(0 $off 1 $off)"
    set half [expr {$vdd / 2.0}]
    dict for {output level} $outputs {
        set out [node $output]
        set other [expr {(1 - $level) * $vdd}]
        lappend lines "cload_$out $out 0 1f" "vfix_$out fix_$out 0 pwl(0 $hold_siemens 1 $hold_siemens)"
        lappend lines "vaim_$out aim_$out 0 pwl(0 $other 1 $other)"
        lappend lines "bfix_$out $out drive_$out i=v(fix_$out)*(v($out)-v(aim_$out))"

        # The sense source is turned so that the current of the driven level is positive.
        lappend lines "vdrive_$out [expr {$level ? "drive_$out 0" : "0 drive_$out"}] 0"
    }

    lappend lines .control {*}[Sweep $slews $loads]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set supply [power_source $ports]
    lappend lines {*}[Loops $slews $loads $resistance]
    lappend lines "let ta = 20p" "let tb = ta + ramp + wait" "let tc = tb + ramp + wait" "let td = tc + ramp + wait" \
        "let tend = td + ramp + wait"
    lappend lines "let ta2 = ta + ramp" "let tb2 = tb + ramp" "let tc2 = tc + ramp" "let td2 = td + ramp" \
        "let free = ta - 1p" "let joined = tc2 + 5p" {*}[Step]
    lappend lines "alter @vin_$in\[pwl\] = \[ 0 $off \$&ta $off \$&ta2 $on \$&tb $on \$&tb2 $off \$&tc $off \$&tc2 $on \$&td $on \$&td2 $off \]"
    dict for {output level} $outputs {
        set out [node $output]
        set other [expr {(1 - $level) * $vdd}]
        lappend lines "alter @vfix_$out\[pwl\] = \[ 0 $hold_siemens 1e-11 $hold_siemens \$&free 0 \$&tc2 0 \$&joined $mid_siemens \]"
        lappend lines "alter @vaim_$out\[pwl\] = \[ 0 $other \$&tc2 $other \$&joined $half \]"
        lappend lines "alter cload_$out = \$&load"
    }
    lappend lines "let tstop = 1.001 * tend + 1p" "tran 0.1p \$&tstop 0 \$&tmax"
    lappend lines "let settled = 1"
    set tolerance [expr {$settle_share * $vdd}]
    dict for {output level} $outputs {
        set out [node $output]
        lappend lines "meas tran at_b_$out find v($out) at=\$&tb" "meas tran held_$out find i(vdrive_$out) at=\$&td" \
            "meas tran left_$out find i(vdrive_$out) at=\$&tend" "let released_$out = $released_share * held_$out"
        lappend lines "if abs(at_b_$out - [expr {$level * $vdd}]) gt $tolerance" "let settled = 0" "end"
        lappend lines "if left_$out gt released_$out" "let settled = 0" "end"
    }
    lappend lines "let tries = tries + 1"
    lappend lines "if (settled eq 0) and (tries lt $tries)" "let wait = 2 * wait" "destroy all" "end"
    lappend lines "end"

    # An output that drives no more than the floor while enabled, or that still drives more than
    # released_share at the end, gets an error line in the log, which fails the run.
    set point "slew \$&slew s, load \$&load F"
    dict for {output level} $outputs {
        set out [node $output]
        lappend lines "if held_$out le $driven" "echo \"Error: $out drives \$&held_$out A into its hold at $half V\
            while enabled, no more than the $driven A of a floating output ($point)\"" "end"
        lappend lines "if left_$out gt released_$out" "echo \"Error: $out still drives \$&left_$out A into its hold at\
            $half V at the end of the run, more than $released_share of the \$&held_$out A it drove while enabled ($point)\"" "end"
    }

    # enable delay and slew at ta, disable delay at td
    set echoed {$&i $&j $&tries $&settled}
    set index 0
    set enabling [expr {$enable ? "rise" : "fall"}]
    set disabling [expr {$enable ? "fall" : "rise"}]
    dict for {output level} $outputs {
        set out [node $output]
        set goes [expr {$level ? "rise" : "fall"}]
        lappend lines "meas tran e$index trig v($in) val=$half td=\$&ta $enabling=1 targ v($out) val=$half td=\$&ta $goes=1"
        if {$goes eq "rise"} {
            lappend lines "meas tran s$index trig v($out) val=$low td=\$&ta rise=1 targ v($out) val=$high td=\$&ta rise=1"
        } else {
            lappend lines "meas tran s$index trig v($out) val=$high td=\$&ta fall=1 targ v($out) val=$low td=\$&ta fall=1"
        }
        lappend lines "meas tran x$index trig v($in) val=$half td=\$&td $disabling=1 targ i(vdrive_$out) val=\$&released_$out td=\$&td fall=1"
        append echoed " \$&e$index \$&s$index \$&x$index"
        incr index
    }

    # energy and input charge of the enable and disable halves
    lappend lines {*}[Halves $ports $vdd $in $supply {a ta tb b tb tc}]
    return [table_end $lines $echoed]
}

# Charge of the supply, ground and input over each half {edge from to ...}. The standing current
# at the end of a half, times its length, is taken off each, so that leakage does not count.
proc char::decks::Halves {ports vdd in supply halves} {
    set ground [ground_source $ports]
    set lines {}
    foreach {edge from to} $halves {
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
    return $lines
}

# point echo and loop ends
proc char::decks::table_end {lines echoed} {
    append echoed { $&energya $&energyb $&grounda $&groundb $&chargea $&chargeb}
    lappend lines "echo \"point $echoed\" >> results.txt"
    lappend lines "destroy all" "let j = j + 1" "end" "let i = i + 1" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# leakage: cell, ports, netlist, inputs, outputs, tristate (the three-state outputs), rows (dicts
# of levels, an input state, and holds, each floating output and the level it is held at)
proc char::decks::leakage {leakage corner models command} {
    variable hold_ohms
    variable open_ohms
    dict with leakage {}
    set vdd [dict get $corner vdd]
    set lines [header "$cell, leakage by input state, corner [dict get $corner name]" $corner $models $netlist $command]
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $ports $vdd]
    foreach input $inputs {
        lappend lines "vin_[node $input] [node $input] 0 dc 0"
    }
    foreach output $tristate {
        set out [node $output]
        lappend lines "rhold_$out $out hold_$out $open_ohms" "vhold_$out hold_$out 0 dc 0"
    }
    lappend lines .control "option gmin=1e-15"
    foreach input $inputs {
        set levels [lmap row $rows {expr {[dict get $row levels $input] * $vdd}}]
        lappend lines {*}[vector level_[node $input] $levels]
    }
    foreach output $tristate {
        set out [node $output]
        lappend lines {*}[vector ohms_$out [lmap row $rows {
            expr {[dict exists $row holds $output] ? $hold_ohms : $open_ohms}
        }]]
        lappend lines {*}[vector volts_$out [lmap row $rows {
            expr {[dict exists $row holds $output] ? [dict get $row holds $output] * $vdd : 0}
        }]]
    }
    lappend lines "let k = 0" "while k lt [llength $rows]"
    foreach input $inputs {
        set in [node $input]
        lappend lines "let now = level_$in\[k\]" "alter vin_$in dc = \$&now"
    }
    foreach output $tristate {
        set out [node $output]
        lappend lines "let now = ohms_$out\[k\]" "alter rhold_$out = \$&now"
        lappend lines "let now = volts_$out\[k\]" "alter vhold_$out dc = \$&now"
    }
    # Gate leakage that an input at VDD feeds is the cell's too, so input sources count, and so
    # does what a hold source feeds into a floating output.
    lappend lines op "let power = -$vdd * i([power_source $ports])"
    foreach input $inputs {
        set in [node $input]
        lappend lines "let power = power - level_$in\[k\] * i(vin_$in)"
    }
    foreach output $tristate {
        set out [node $output]
        lappend lines "let power = power - volts_$out\[k\] * i(vhold_$out)"
    }
    set echoed {$&k $&power}
    foreach output $outputs {
        lappend lines "let out_[node $output] = v([node $output])"
        append echoed " \$&out_[node $output]"
    }
    foreach output $tristate {
        lappend lines "let fed_[node $output] = i(vhold_[node $output])"
        append echoed " \$&fed_[node $output]"
    }
    lappend lines "echo \"state $echoed\" >> results.txt" "destroy all" "let k = k + 1" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# capacitance: cell, ports, netlist, inputs, outputs, output (a three-state output), states (input
# states in which it floats), slew (ns). The output is driven up and back down by a source,
# and each edge's charge, less the standing current, is echoed on a "state K RISE FALL" line.
proc char::decks::off_capacitance {capacitance corner models command} {
    variable ramp_steps
    variable longest_step
    dict with capacitance {}
    set vdd [dict get $corner vdd]
    set lines [header "$cell, capacitance of $output with its driver off, corner [dict get $corner name]" \
        $corner $models $netlist $command]
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $ports $vdd]
    foreach input $inputs {
        lappend lines "vin_[node $input] [node $input] 0 dc 0"
    }
    foreach other $outputs {
        if {$other ne $output} {
            lappend lines "cload_[node $other] [node $other] 0 1f"
        }
    }
    set out [node $output]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set wait [expr {200e-12 + 2 * $ramp}]
    set ta 20e-12
    set tb [expr {$ta + $ramp + $wait}]
    set tend [expr {$tb + $ramp + $wait}]
    lappend lines "vout_$out $out 0 pwl(0 0 $ta 0 [expr {$ta + $ramp}] $vdd $tb $vdd [expr {$tb + $ramp}] 0)"
    lappend lines .control
    foreach input $inputs {
        lappend lines {*}[vector level_[node $input] [lmap state $states {expr {[dict get $state $input] * $vdd}}]]
    }
    lappend lines "let k = 0" "while k lt [llength $states]"
    foreach input $inputs {
        set in [node $input]
        lappend lines "let now = level_$in\[k\]" "alter vin_$in dc = \$&now"
    }
    lappend lines "tran 0.1p [expr {1.001 * $tend}] 0 [format %.4g [expr {min($ramp / $ramp_steps, $longest_step)}]]"
    foreach {edge from to} [list rise $ta $tb fall $tb $tend] {
        lappend lines "meas tran q$edge integ i(vout_$out) from=$from to=$to" "meas tran i$edge find i(vout_$out) at=$to"
        lappend lines "let charge_$edge = abs(q$edge - i$edge * [expr {$to - $from}])"
    }
    lappend lines "echo \"state \$&k \$&charge_rise \$&charge_fall\" >> results.txt"
    lappend lines "destroy all" "let k = k + 1" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}
