# Datasheet test case: a configuration with one drawn cell and two testbenches
include = "signoff/demo.limits.toml"

[[cell]]
name      = "glemira_integrator"
layout    = "build/gds/glemira_integrator.gds"
extracted = "build/extracted/glemira_integrator.merged.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[spec]]
name   = "gm_ratio"
figure = "ota.gm_ratio"
min    = 1.994
max    = 2.006
about  = "range B over range A transconductance"
