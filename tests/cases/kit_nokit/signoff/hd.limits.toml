# Limits file that names a kit other than sky130hd.
kind = "models"
kit = "nokit"

[library]
cells = ["sky130_fd_sc_hd__inv_8"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
