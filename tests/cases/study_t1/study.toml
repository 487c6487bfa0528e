# Study at the crossing of review finding T1
#
# Runs the stb and psrr benches on the design input at slow transistors,
# best-case passives, 125 C and 3.6 V, a corner outside the specification's
# five. chosen.json beside this file is the study's figures.json, written by
#
#     .venv/bin/python -m nitsize study --study tests/cases/study_t1/study.toml \
#         --jobs 2 --output build/study_t1
#
# at commit b467dce; tests/test_models.py holds the loop model to it.

[study]
config = "tests/cases/study_t1/ldo.toml"
design = "designs/ldo/design.toml"
sizing = "designs/ldo/hand_sizing.toml"
rows = ["pm", "psrr_100hz"]

[[candidate]]
name = "chosen"
about = "The design input with the hand sizing unchanged"
