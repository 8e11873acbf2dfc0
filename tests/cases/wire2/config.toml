include = "tests/cases/wire2/limits.toml"
name = "fixture-$wire"

[vars]
wire = "nominal"

[[spec]]
name = "detector_resolution"
figure = "bbpd.resolve_max_ps"
max = 500
unit = "ps"
