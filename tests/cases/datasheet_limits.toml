# datasheet_limits.toml: corners and rows of the results-table test
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -20

[[spec]]
name = "amp_gain"
figure = "amp_loop.dc_gain_db"
min = 66
unit = "dB"
about = "Amplifier DC gain, extracted"

[[spec]]
name = "settling"
figure = "step.settle_error_uv"
max = 100
unit = "uV"
about = "Step error after 35 ns"
corners = ["slow"]
reason = "settling is set at the slow corner"

[[spec]]
name = "density"
figure = "loop.density_error"
max = 0.01
about = "Density of ones against (1 + Vin/Vref)/2"
at = {vin = [0, 0.5]}

[[spec]]
name = "density_mismatch"
figure = "loop.density_error"
max = 0.01
about = "Density of ones under mismatch"
at = {vin = [0]}
samples = 3

[[spec]]
name = "input_gain"
figure = "gain.input_gain"
min = 0.99
max = 1.01
about = "Input gain at code 16"

[[spec]]
name = "peak_sndr"
figure = "model.peak_sndr_db"
min = 88
unit = "dB"
about = "Peak SNDR, model"

[[spec]]
name = "peak_sndr_stretch"
figure = "model.peak_sndr_db"
min = 94
unit = "dB"
about = "Peak SNDR, model"
stretch = true
