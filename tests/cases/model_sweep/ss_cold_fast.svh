// Test table for tests/test_model_sweep.py: the committed ss_cold entry of the fast range at 85 C,
// whose DONE falls inside the window of the next CLK edge at 10 ns
`SRAM_STAGES("ss_cold", 0, 85.0, 0.1619, 1.1552, 0.6157, 1.3267, 0.2303, 0.2929, 2.1778, 2.2495)
