top = "tests/cases/loop_known_top.spice"

[loop.gate]
instance = "xdut"
probes = [{cell = "loopcell", net = "fb", gates_to = ["out"]}]
start = "1k"
stop = "10g"
