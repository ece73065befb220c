# rows of a made-up specification for the spec_rows tests
[[spec]]
name = "rate"
figure = "osc.rate_mhz"
min = 50
about = "oscillation rate"

[[spec]]
name = "area"
figure = "cell.area_um2"
max = 10000

[[spec]]
name = "model_rate"
figure = "osc.rate_error_pct"
max = 25
about = "predicted rate | simulated rate"

[[spec]]
name = "rate_sigma"
figure = "osc.rate_mhz"
max = 0.03
stretch = true
