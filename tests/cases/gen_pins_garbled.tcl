# A cell list whose braces do not close
set library {
    gen_pins_good {kind logic inputs {A} outputs {Y}
