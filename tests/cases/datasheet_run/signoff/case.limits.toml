kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = -40

[[spec]]
name   = "gain_200hz"
figure = "chain.gain_db"
min    = 37
max    = 39
unit   = "dB"
about  = "gain at 200 Hz"

[[spec]]
name   = "bandwidth"
figure = "bw.bw_khz"
min    = 1.5
max    = 4.5
unit   = "kHz"
about  = "baseband -3 dB bandwidth"

[[spec]]
name    = "offset"
figure  = "offset.offset_uv"
max     = 30
unit    = "uV"
about   = "untrimmed input offset magnitude, each mismatch sample"
corners = ["slow"]
at      = {temp = [-40, 85]}
samples = 2

[[spec]]
name    = "ripple"
figure  = "offset.ripple_uv"
max     = 10
unit    = "uV"
about   = "input-referred peak ripple at 50 kHz and harmonics"
corners = ["slow"]
at      = {temp = [-40, 85]}
samples = 2

[[spec]]
name    = "noise"
figure  = "noise.vn_nv"
max     = 40
unit    = "nV/rtHz"
about   = "input-referred noise estimate"
corners = ["tt"]

[[spec]]
name    = "noise_stretch"
figure  = "noise.vn_nv"
max     = 25
unit    = "nV/rtHz"
about   = "stretch goal for noise"
corners = ["tt"]
stretch = true
