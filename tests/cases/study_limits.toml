# Study test corners and rows

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 3.0
temp = -40

# The echo bench reads back its level as pm
[[spec]]
name = "pm"
figure = "echo.pm"
min = 45
unit = "deg"
at = {level = [50, 20, 60], vdd = [3.3, 3.6]}

# Nominal runs only, the Monte Carlo keys are not used
[[spec]]
name = "pm_mc"
figure = "echo.pm"
min = 45
unit = "deg"
samples = 40
statistic = "3sigma"
corners = ["tt"]
at = {level = [50, 20, 60], vdd = [3.3, 3.6]}

# Rows whose runs fail
[[spec]]
name = "missing"
figure = "echo.gain"
min = 1
at = {level = 50}

[[spec]]
name = "garbled"
figure = "garbled.pm"
min = 45

[[spec]]
name = "nan"
figure = "nan.pm"
min = 45

[[spec]]
name = "void"
figure = "void.pm"
min = 45

[[spec]]
name = "quit"
figure = "quit.pm"
min = 45

[[spec]]
name = "crash"
figure = "crash.pm"
min = 45

[[spec]]
name = "post"
figure = "echo_post.pm"
min = 45
at = {level = 50}
