top = "tests/cases/loop_known_top.spice"

[params]
gain_scale = 1

[loop.doubled]
instance = "xdut"
probes = [{cell = "loopcell", net = "fb", devices = ["gamp"]}]
params = {gain_scale = 2}
start = "1k"
stop = "10g"

[loop.base]
instance = "xdut"
probes = [{cell = "loopcell", net = "fb", devices = ["gamp"]}]
start = "1k"
stop = "10g"
