top = "tests/cases/loop_known_top.spice"

[loop.gate]
instance = "xdut"
probes = [{cell = "loopcell", net = "fb", devices = ["gamp"]}]
start = "1k"
stop = "10g"

[loop.wire]
instance = "xdut"
probes = [{cell = "loopcell", net = "out", devices = ["r2"]}]
start = "1k"
stop = "10g"
