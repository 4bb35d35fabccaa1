include = "signoff/ota.limits.toml"

[library]
parasitics = "rc"
