include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "filter"
layout = "build/layout/filter.gds"
extracted = "build/layout/filter_extracted.spice"

[[bench]]
name = "amp"
cell = ["bias", "filter"]
command = "true"
