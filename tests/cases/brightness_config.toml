# A configuration with the colour benches' rows, for the brightness table's tests.

[[spec]]
name = "colour_2x_3n"
figure = "colour_3n.events_2x"
max = 0

[[spec]]
name = "colour_10x_3n"
figure = "colour_3n.events_10x"
max = 0

[[spec]]
name = "colour_3n_mismatch"
figure = "colour_3n.events"
max = 0
samples = 2

[[spec]]
name = "colour_2x_140n"
figure = "colour_140n.events_2x"
max = 0

[[spec]]
name = "colour_2x_125p"
figure = "colour_125p.events_2x"
max = 0
stretch = true
