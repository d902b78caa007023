[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"
about = "Gain (model)"

[[spec]]
name = "offset"
figure = "amp.offset_ps"
max = 10
unit = "ps"
about = "Offset (transistors)"

[[spec]]
name = "noise"
figure = "amp.noise"
max = 1
stretch = true
about = "Noise"
