// Test table for tests/test_model_sweep.py with no entry
