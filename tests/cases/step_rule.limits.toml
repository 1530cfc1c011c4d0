# Test input: the kit's typical corner alone, for a narrow step check
kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70"
process = "tt"
vdd = 0.70
temp = 25
lib = ["build/sample/lib/tt_0p70/*.lib"]
