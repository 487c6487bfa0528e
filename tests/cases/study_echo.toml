# Study test: two candidates on the test benches

[study]
config = "tests/cases/study_config.toml"
design = "designs/ldo/design.toml"
rows = ["pm", "supply"]

# The design input as it is
[[candidate]]
name = "plain"
about = "The design input unchanged"

# Twelve segments of RZ, written both ways
[[candidate]]
name = "longer"
about = "RZ of twelve segments"
set = {"RZ.segments" = 12, CZ = {width_um = 30.0}}
