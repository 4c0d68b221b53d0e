# Test configuration for the datasheet tables
kind = "models"

[[spec]]
name   = "gain"
figure = "csc.gain"
min    = 20
unit   = "V/V"
about  = "Gain, every corner"

[[spec]]
name    = "noise"
figure  = "noise.enc_e"
max     = 100
unit    = "e-"
about   = "Noise, worst corner"

[[spec]]
name    = "spread"
figure  = "frame.error"
max     = 2
samples = 3
unit    = "%"
about   = "Error over samples"

[[spec]]
name    = "agreement"
figure  = "model.error_pct"
max     = 3
unit    = "%"
about   = "Model against transistors"
