# Two corners of signoff/sram64x4.limits.toml
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vdd_low = 0.9 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
params = { vdd_low = 0.85 }
