# design file that is not valid TOML
block = "flash_comparator
kit = "ihp-sg13g2"
