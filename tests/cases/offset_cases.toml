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

# a calibration far from Cs1 over Cs1 and its parasitics, as when cmfb1 had not settled within rst
[garbled_calibration]
offset_mv = 2.1
fullscale_plus_mv = 2.1
fullscale_minus_mv = 2.1
step_mv = 1.7
carry_lsb = 1.0
dac_step_v = 0.1
held_scale = 0.6

[tiny_steps]
offset_mv = 0.5
fullscale_plus_mv = 0.5
fullscale_minus_mv = 0.5
step_mv = 0.04
carry_lsb = 1.0
dac_step_v = 0.1
held_scale = 1.02

# inside the bounds at 70 C (1.13 to 2.83 mV), above them at 0 C (0.9 to 2.25 mV)
[hot_steps]
offset_mv = 1.0
fullscale_plus_mv = 1.0
fullscale_minus_mv = 1.0
step_mv = 2.5
carry_lsb = 1.0
dac_step_v = 0.1
held_scale = 1.02
