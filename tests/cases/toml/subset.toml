# every form the reader takes
kind = "analog"   # a comment after a value
escaped = "a \"quoted\" word\tand \\ a \u00b5 sign"
count = 42
negative = -40
grouped = 1_000
small = 1e-15
ratio = 66.7
big = 2.5E+3
on = true
off = false
empty = []
nested = [[1, 2], ["x", []]]
inline = {a = 1, b = "x", c = {d = [0.5, 1.5]}}

[[corner]]
name = "tt"
params = {vddh = 3.3, amp = 0.05}

[[corner]]
name = "ss_cold"
temp = 0

[tool]
name = "ngspice"
