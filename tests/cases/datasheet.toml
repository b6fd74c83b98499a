[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 40
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "settle"
figure = "settle.settle_us"
max = 60
unit = "us"
about = "1% settling"

[[spec]]
name = "ratio"
figure = "bias.ratio"
min = 9
max = 11
about = "Tail current ratio"

[[spec]]
name = "share"
figure = "yield.ok"
min = 0.98
about = "Share of good samples"
corners = ["slow"]

[[spec]]
name = "model"
figure = "model.error_pct"
max = 15
unit = "%"
about = "Model against transistors"
stretch = true
