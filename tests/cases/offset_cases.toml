# Offsets and steps from which tests/test_offset.py writes waveforms of the offset bench.
# Offsets are input-referred at code 10000, and a step is the offset that one code removes.

[known]
offset_mv = 7.3
fullscale_plus_mv = 7.31
fullscale_minus_mv = 7.29
step_mv = 1.8
carry_lsb = 0.9
dac_step_v = 0.0998
held_scale = 1.02

[negative]
offset_mv = -11.6
fullscale_plus_mv = -11.6
fullscale_minus_mv = -11.6
step_mv = 1.65
carry_lsb = 1.2
dac_step_v = 0.1003
held_scale = 1.015

[bottom]
offset_mv = -30.2
fullscale_plus_mv = -30.2
fullscale_minus_mv = -30.2
step_mv = 1.9
carry_lsb = 1.0
dac_step_v = 0.1
held_scale = 1.0
