# ==============================================================================
# corvid_ramp.toml : crafted configuration of the datasheet tests
# ==============================================================================
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {dvdd = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.97
temp = -40
params = {dvdd = 1.08}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.63
temp = 125
params = {dvdd = 1.32}

[[bench]]
name = "wakeup"
command = "true"

[[bench]]
name = "conversion"
command = "true"

[[bench]]
name = "typical"
command = "true"

[[bench]]
name = "comparator_offset"
deck = "benches/comparator_offset.sp"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[bench]]
name = "trim"
command = "true"

[[bench]]
name = "noise"
command = "true"

[[spec]]
name = "wakeup"
figure = "wakeup.wake_ns"
max = 200
unit = "ns"
about = "en rising to a settled ramp"

[[spec]]
name = "code_error_mismatch"
figure = "conversion.code_error_lsb"
max = 1.5
unit = "LSB"
samples = 3
corners = ["tt"]
about = "sixteen levels with mismatch"

[[spec]]
name = "offset_sigma"
figure = "comparator_offset.offset_mv"
max = 5
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]
about = "comparator offset | sigma"

[[spec]]
name = "powerdown_current"
figure = "powerdown.idle_ua"
max = 1
unit = "uA"
corners = ["fast_hot"]
about = "avdd current with en low"

[[spec]]
name = "trim_full_scale"
figure = "trim.fs_error_pct"
max = 2
unit = "%"
about = "full-scale error at the chosen code"

[[spec]]
name = "logic_bench"
figure = "logic_bench.failures"
max = 0
corners = ["tt"]
about = "failed checks of the logic bench"

[[spec]]
name = "code_noise_stretch"
figure = "noise.code_noise_lsb"
max = 0.5
unit = "LSB"
stretch = true
about = "code noise"

[[spec]]
name = "trim_full_scale_hot_end"
figure = "trim.fs_error_pct"
max = 2
unit = "%"
at = {temp = [125]}
corners = ["tt", "slow_cold"]
about = "full-scale error at 125 C"

[[spec]]
name = "trim_largest_step"
figure = "trim.largest_step_pct"
max = 4
unit = "%"
about = "largest trim step"

[[spec]]
name = "cells_converted_trim_low"
figure = "conversion.cells_converted_trim_low"
min = 16
about = "cells converted with the trim one code low"
