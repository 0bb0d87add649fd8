# camux cell list
# Functions use Liberty syntax. Each schematic's .subckt line must name these pins in this order.

set library {
    camux_inv_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    camux_mux2_1 {
        kind logic
        inputs {A0 A1 S}
        outputs {X}
        function {X "(A0&!S)|(A1&S)"}
    }
    camux_ebufn_2 {
        kind logic
        inputs {A TE_B}
        tristate {Z}
        function {Z "A"}
        three_state {Z "TE_B"}
    }
    camux_tap_1 {
        kind tap
        sites 2
    }
    camux_fill_1 {
        kind fill
        sites 1
    }
    camux_fill_2 {
        kind fill
        sites 2
    }
}
