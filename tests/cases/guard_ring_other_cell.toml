[amp]
groups = [{name = "pair", devices = ["XM1", "XM2"]}]
