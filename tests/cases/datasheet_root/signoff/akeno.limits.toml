# Known-answer case of tools/datasheet.py: corners and locked rows.

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "noise"
about = "Input-referred noise at 10 kHz"
figure = "noise.vn_10k_nv"
max = 25
unit = "nV/rtHz"

[[spec]]
name = "noise_pair_channel"
about = "Input pair channel noise share"
figure = "noise.pair_channel_pct"
min = 60
unit = "%"

[[spec]]
name = "noise_pair_flicker"
about = "Input pair flicker noise share"
figure = "noise.pair_flicker_pct"
max = 25
unit = "%"

[[spec]]
name = "noise_mirror"
about = "Mirror noise share"
figure = "noise.mirror_pct"
max = 10
unit = "%"

[[spec]]
name = "settle"
about = "Settling within 1 mV"
figure = "switch.settle_ns"
max = 1000
unit = "ns"

[[spec]]
name = "phase_margin"
about = "Phase margin into 4 pF"
figure = "stability.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "model_noise"
about = "Model against transistors"
figure = "model.noise_err_db"
min = -1.5
max = 1.5
unit = "dB"

[[spec]]
name = "logic_bench"
about = "Control logic bench, failed checks"
figure = "ctrl_sim.failures"
max = 0
