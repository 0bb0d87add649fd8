# camux cell list: kind, pins and function of each cell
# Functions use Liberty syntax. Pins are listed in the schematic's port order.

set library {
    camux_inv_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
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
