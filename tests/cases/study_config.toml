# Study test configuration
#
# Tiny benches of plain sources for tests/test_study.py. The corners and
# most rows come in through the include, as in signoff/ldo.toml.

include = "tests/cases/study_limits.toml"

[[bench]]
name = "echo"
deck = "tests/cases/study_echo.sp"

[[bench]]
name = "echo_post"
deck = "tests/cases/study_echo.sp"
post = "python3 -m nitsize.loopgain"

[[bench]]
name = "garbled"
deck = "tests/cases/study_garbled.sp"

[[bench]]
name = "nan"
deck = "tests/cases/study_nan.sp"

[[bench]]
name = "void"
deck = "tests/cases/study_void.sp"

[[bench]]
name = "quit"
deck = "tests/cases/study_quit.sp"

[[bench]]
name = "crash"
deck = "tests/cases/study_crash.sp"

# A row of this file, beside those of the include
[[spec]]
name = "supply"
figure = "echo.supply"
min = 3.1
max = 3.5
unit = "V"
at = {level = 1}
