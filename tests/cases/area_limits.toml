# two area rows, for the area check tests
kind = "cells"

[[spec]]
name = "area_fill_1"
figure = "camux_fill_1.area_um2"
max = 1.6128
unit = "um2"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50

[[spec]]
name = "area_inv_1"
figure = "camux_inv_1.area_um2"
max = 5.4432
