# datasheet.limits.toml : rows for the datasheet table tests

[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name   = "gain"
figure = "sweep.gain_db"
min    = 10
unit   = "dB"
about  = "gain, every corner"

[[spec]]
name   = "current"
figure = "sweep.idd_ma"
max    = 20
unit   = "mA"
about  = "supply current"

[[spec]]
name    = "match"
figure  = "pair.error_deg"
max     = 2
unit    = "deg"
about   = "phase error, every sample"
samples = 5
corners = ["tt"]

[[spec]]
name   = "ratio"
figure = "sweep.ratio"
min    = 1.99
max    = 2.01
about  = "division ratio"
at     = {fin = [1e9, 2e9]}

[[spec]]
name   = "over"
figure = "sweep.over_v"
max    = 1
unit   = "V"
about  = "a row that is missed"

[[spec]]
name   = "model_gain"
figure = "model.gain_error_db"
max    = 1
unit   = "dB"
about  = "model against transistors"

[[spec]]
name   = "phase_margin"
figure = "loop.margin_deg"
min    = 45
unit   = "deg"
about  = "loop phase margin"
