# Datasheet test configuration
include = "tests/cases/datasheet/limits.toml"
name = "meitune"

[[spec]]
name = "logic_tests"
figure = "logic.tests"
min = 10
about = "cocotb tests that ran"

[[spec]]
name = "trim_step"
figure = "trim.trim_step_ps"
max = 5
unit = "ps"
about = "largest step of the sampler trim"
