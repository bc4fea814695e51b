// Test stage table for tests/test_model_access.py, not characterised
// Every stage has its own value, so a stage summed twice, left out or swapped shows.
`SRAM_STAGES("tt", 0, 27.0, 0.010, 1.000, 0.200, 0.300, 0.040, 0.005, 2.000, 0.500)
`SRAM_STAGES("tt", 0, 85.0, 0.020, 1.400, 0.300, 0.500, 0.060, 0.007, 2.400, 0.700)
`SRAM_STAGES("tt", 1, 27.0, 0.030, 2.000, 0.400, 0.900, 0.080, 0.011, 5.000, 1.500)
