# Corners for tests/test_model_sweep.py, through an include as in signoff/sram64x4.toml
include = "tests/cases/model_sweep/corners_limits.toml"
