// Stage table for the tests of scripts/model/characterise.py
// buffers, decoder, write_lead, replica, sense, output, done, rest

`SRAM_STAGES("tt", 0, 27.0, 0.1100, 0.7400, 0.3800, 0.8300, 0.1500, 0.1800, 1.3700, 1.4600)
`SRAM_STAGES("tt", 1, 27.0, 0.2000, 1.4200, 0.7900, 2.6400, 0.3100, 0.3900, 2.5400, 2.6800)
`SRAM_STAGES("ss_cold", 0, 85.0, 0.1500, 1.1000, 0.5000, 1.3000, 0.2300, 0.2900, 2.0000, 2.1000)
