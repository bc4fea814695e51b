// Test table for tests/test_model_sweep.py: the committed tt entry of the fast range at 27 C
`SRAM_STAGES("tt", 0, 27.0, 0.1098, 0.7384, 0.3824, 0.8297, 0.1473, 0.1834, 1.3717, 1.4606)
