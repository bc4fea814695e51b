// Test table for tests/test_model_sweep.py: a corner that corners.toml does not give
`SRAM_STAGES("tt", 0, 27.0, 0.1098, 0.7384, 0.3824, 0.8297, 0.1473, 0.1834, 1.3717, 1.4606)
`SRAM_STAGES("ff_hot", 0, 85.0, 0.0812, 0.5779, 0.2685, 0.6821, 0.1056, 0.1295, 1.0486, 1.1751)
