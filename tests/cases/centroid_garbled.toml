# the pattern is not quoted, so the file is not TOML
name = "pair"
pattern = ABBA
