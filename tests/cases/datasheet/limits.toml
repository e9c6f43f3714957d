kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"

[[corner]]
name = "slow_cold"
process = "ss"

[[corner]]
name = "fast_hot"
process = "ff"

[[spec]]
name = "rising"
figure = "bench.rising"
min = 1.0
unit = "V"

[[spec]]
name = "falling"
figure = "bench.falling"
max = -10
unit = "dB"

[[spec]]
name = "seeds"
figure = "bench.rising"
min = 10
unit = "uA"
samples = 3

[[spec]]
name = "low_power"
figure = "bench.rising"
min = 10
unit = "uA"
corners = ["typ"]
at = {pin_dbm = -17}
stretch = true
