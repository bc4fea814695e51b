#!/usr/bin/env python3
# Simulator stand-in that dies on a segmentation fault
import os
import signal

print("model_access_tb: corner tt, 27.0 C, fast range, 1.200 V, period 10.0 ns", flush=True)
os.kill(os.getpid(), signal.SIGSEGV)
