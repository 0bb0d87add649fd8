[[spec]]
name = "area_fill_1"
figure = "camux_fill_1.area_um2"
min = 1.0
