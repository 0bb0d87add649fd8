# A cell list that forgets to set library
set cells {gen_pins_good {kind logic}}
