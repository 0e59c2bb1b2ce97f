# Datasheet test case: corners and rows of a locked limits file
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[spec]]
name   = "fc_a"
figure = "ac.fc_a_mhz"
min    = 1.4
max    = 2.6
unit   = "MHz"
about  = "range A centre frequency"

[[spec]]
name    = "irr_a"
figure  = "ac.irr_a_db"
min     = 30
unit    = "dB"
about   = "range A image rejection"
samples = 3
corners = ["tt"]
reason  = "mismatch run at tt"

[[spec]]
name    = "irr_a_stretch"
figure  = "ac.irr_a_db"
min     = 40
unit    = "dB"
stretch = true
samples = 3
corners = ["tt"]
reason  = "stretch goal over the same run"

[[spec]]
name   = "model_fc_a"
figure = "model.fc_err_a_pct"
max    = 3
unit   = "%"
about  = "model centre frequency against the transistors"
