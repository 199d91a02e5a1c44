# Broken TOML: unterminated table header and a bare word value
kind = "analog"
kit = "ihp-sg13g2"
[[corner
name = tt
