include = "tests/cases/results/results_case.limits.toml"

[[spec]]
name = "swing"
figure = "loop.swing_v"
min = 0.1
max = 0.5
unit = "V"
about = "Integrator swing"

[[spec]]
name = "hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "Worst hold slack"
