# Own rows of the base configuration for the spec table test
include = "spec_base_limits.toml"

[[spec]]
name = "flags"
figure = "bench.flags"
max = 0
