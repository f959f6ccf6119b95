# signoff sim signoff/modulator.toml offset --corner typ --samples 20, sample 1
before_trim_mv = -1.21913
before_trim_fullscale_plus_mv = -1.21731
before_trim_fullscale_minus_mv = -1.21982
step_mv = 2.10922
carry_lsb = 0.898465
