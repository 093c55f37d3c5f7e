# Row sources for the spec table test
[rows.delay]
source = "schematic"
bench = "line"

[rows.speed]
source = "schematic"
bench = "line"

[rows.power]
source = "two-run form"
bench = "loop"
reason = "the ten-cycle run"

[rows.routed]
source = "routed logic"
bench = "flow"

[rows.inl]
source = "schematic"
bench = "pi"

[rows.flags]
source = "schematic"
bench = "rail"
