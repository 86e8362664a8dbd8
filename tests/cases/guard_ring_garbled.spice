this is not a netlist
just some words = and things
