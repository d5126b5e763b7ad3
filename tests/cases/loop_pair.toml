top = "tests/cases/loop_pair_top.spice"

[loop.differential]
instance = "xdut"
mode = "differential"
probes = [{cell = "looppair", net = "fbp", devices = ["gap"]}, {cell = "looppair", net = "fbn", devices = ["gan"]}]
start = "1k"
stop = "10g"

[loop.single]
instance = "xdut"
probes = [{cell = "looppair", net = "fbp", devices = ["gap"]}]
start = "1k"
stop = "10g"
