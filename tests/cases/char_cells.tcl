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
}
