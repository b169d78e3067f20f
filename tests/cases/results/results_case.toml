include = "tests/cases/results/results_case.limits.toml"

[[spec]]
name = "swing"
figure = "loop.swing_v"
min = 0.1
max = 0.5
unit = "V"
about = "Integrator swing"
