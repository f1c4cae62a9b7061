# the typical corner alone, so that a failing run stops early
[[corner]]
name = "typ_3p30V_25C"
process = "tt"
vdd = 3.3
temp = 25
