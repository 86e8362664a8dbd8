[sqr
groups = [{name = "quad"