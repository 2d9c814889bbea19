# A corners file for a kit that is not on this machine, which the model must refuse.
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { iref = 50e-6 }
