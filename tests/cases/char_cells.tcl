# Cells for tests/char.test
set library {
    char_inv_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    char_skew_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    char_broken_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    char_stuck_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    char_einv_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_fed_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_held_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_clinging_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_releasing_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_weak_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_firm_1 {
        kind logic
        inputs {A EN}
        tristate {Z}
        function {Z "!A"}
        three_state {Z "!EN"}
    }
    char_slow4_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    char_slow5_1 {
        kind logic
        inputs {A}
        outputs {Y}
        function {Y "!A"}
    }
    char_xor2_1 {
        kind logic
        inputs {A B}
        outputs {Y}
        function {Y "A^B"}
    }
}
