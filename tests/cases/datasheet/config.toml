include = "tests/cases/datasheet/limits.toml"
