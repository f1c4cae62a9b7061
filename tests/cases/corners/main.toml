include = "limits.toml"

[[corner]]
name = "typ_3p30V_25C"
lib = ["typ.lib"]

[[corner]]
name = "slow_3p00V_125C"
lib = ["slow.lib"]
