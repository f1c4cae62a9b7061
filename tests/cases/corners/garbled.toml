[[corner]]
name = "typ_3p30V_25C
process = "tt"
