# Cell list of the schematic cases; each pin case differs from its entry by one pin
set library {
    gen_pins_good {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_dropped {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_extra {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_renamed {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_unlisted {kind logic inputs {A B} outputs {Y} function {Y "!(A&B)"}}
    gen_pins_order {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_metres {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_named_twice {kind logic inputs {A B} outputs {Y} function {Y "!(A&B)"}}
    gen_pins_shorted {kind logic inputs {A} outputs {Y} function {Y "!A"}}
    gen_pins_n_on_vdd {kind logic inputs {A} outputs {Y} function {Y "A"}}
}
