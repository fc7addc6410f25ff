[[spec]]
name = "phase_offset"
figure = "blocks.phase_offset_ui"
max = 0.1
unit = "UI"
about = "Distance of the locked phase's mean from eye centre (model)"

[[spec]]
name = "timing_margin_mismatch"
figure = "blocks.margin_ui"
min = 0.1
unit = "UI"
samples = 5
about = "Timing margin with mismatch (model)"

[[spec]]
name = "lock_time_stretch"
figure = "blocks.lock_time_us"
max = 2
unit = "us"
stretch = true
about = "Stretch: phase lock within 2 us (model)"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
about = "Violations left by the detailed router"
