# Rows of a made-up configuration for the results-table test (written for the test).
[[spec]]
name = "gain"
figure = "rx.gain_db"
min = 15
unit = "dB"
at = {flo = [0.9e9, 2.4e9]}

[[spec]]
name = "image"
figure = "image.irr_db"
min = 30
unit = "dB"
stretch = true
samples = 2
at = {flo = 2.4e9}

[[spec]]
name = "offset"
figure = "dac.off_mv"
max = 1
unit = "mV"

[[spec]]
name = "unrun"
figure = "model.gain_err_db"
max = 1
unit = "dB"
