[[spec]]
name   = "tap_voltage"
figure = "blocks.vtap_v"
min    = 1.0
max    = 1.1
unit   = "V"

[[spec]]
name   = "tail_headroom"
figure = "blocks.tail_drain_v"
min    = 0.25
unit   = "V"

[[spec]]
name   = "vco_peak"
figure = "blocks.vco_peak_v"
max    = 1.6
unit   = "V"

[[spec]]
name    = "random_jitter"
figure  = "blocks.rj_ps"
max     = 1.5
corners = ["tt"]

[[spec]]
name   = "phase_drift"
figure = "loop.phase_drift_ps"
max    = 1
