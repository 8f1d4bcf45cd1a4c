include = "tests/cases/datasheet_limits.toml"
name = "divider"
