# Own test input of tests/test_datasheet.py: a small signoff configuration whose [[spec]] rows
# the run in datasheet_run/ judged (not the project's configuration).
[[spec]]
name = "lock"
figure = "lane.lock_error_ps"
max = 7
unit = "ps"
about = "lock point from the eye centre (transistors)"

[[spec]]
name = "track"
figure = "model.track_error_ui"
max = 0.15
unit = "UI"
about = "sampling point under a ramp (model)"

[[spec]]
name = "agree"
figure = "lane.height_agreement_pct"
max = 20
unit = "%"
about = "model against transistors on eye height, |model - transistors| / transistors"

[[spec]]
name = "wl2_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"
stretch = true
about = "eye height with wire loads doubled (transistors)"

[[spec]]
name = "flow_routed"
figure = "flow.violations"
max = 0
unit = "violations"
about = "violations after routing"
