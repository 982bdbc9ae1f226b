kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss"
process = "ss"

[[spec]]
name = "gain"
figure = "pulse.gain_uv_per_e"
min = 100
at = {temp = [-20, 27, 85]}
