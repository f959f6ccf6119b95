Crossings
=========

Each block's shortest bench runs once at the crossings of process, supply, temperature and passives that the specification's ranges allow, from crossings/crossings.toml, which CI does not run. Made by ``make crossings`` (tools/sweep.py). Every case below gives its command and the lines that ``signoff sim`` printed, failures too.

slow_cold
---------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner slow_cold -j 1 --out /work/main/build/crossings/slow_cold`` (exit 0)

::

   ota1_gain slow_cold: vo=-0.30551..0.29441, vi=0.0007648..0.00078786, vi_prev=0.00076481..0.00078786, vc=0.54524..0.54812, gain_min_db=88.225, input_drift_max=0.0004161
   int1_settle slow_cold: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1031e-05, start_s1_v=0.26841, start_p=0.67634, start_n=0.40794, final_s1_v=0.11827, early_s1=0.11827, last_out=4.1741e-05, start_out_v=0.67634, step_v=-0.15013, drift_uv=-0.3, settle_ns=710.53
   stb slow_cold: fc_int1_p1_mhz=3.548, pm_int1_p1_deg=83.29, fc_int1_p2_mhz=2.509, pm_int1_p2_deg=84.51, pm_int1_deg=83.29, fc_int2_p1_mhz=7.708, pm_int2_p1_deg=85.42, fc_int2_p2_mhz=1.953, pm_int2_p2_deg=88.23, pm_int2_deg=85.42, fc_boost_n1_p1_mhz=10.27, pm_boost_n1_p1_deg=53.05, fc_boost_n1_p2_mhz=10.21, pm_boost_n1_p2_deg=53.44, pm_boost_n1_deg=53.05, fc_boost_n2_p1_mhz=10.34, pm_boost_n2_p1_deg=52.32, fc_boost_n2_p2_mhz=10.28, pm_boost_n2_p2_deg=52.73, pm_boost_n2_deg=52.32, fc_boost_p1_p1_mhz=23.06, pm_boost_p1_p1_deg=54.6, fc_boost_p1_p2_mhz=23.12, pm_boost_p1_p2_deg=54.64, pm_boost_p1_deg=54.6, fc_boost_p2_p1_mhz=21.77, pm_boost_p2_p1_deg=52.23, fc_boost_p2_p2_mhz=21.83, pm_boost_p2_p2_deg=52.32, pm_boost_p2_deg=52.23 and 14 more
   startup slow_cold: bias_us=12.89, settle_bias_us=11.52, settle_int1_us=12.7, settle_int2_us=12.11, settle_trimdac_us=12.89, settle_logic_us=11.91, settle_line_ota1_us=11.72, settle_line_ota2_us=11.72, settle_line_trim_us=11.72, vg1_reset_v=0.3, vg1_v=0.2991, vg2_reset_v=0.3, vg2_v=0.3
   clkgen slow_cold: t_p1=1.1548e-07..1.7685e-05, t_p1b=1.1604e-07..1.7685e-05, t_p2=1.0668e-07..1.7693e-05, t_p2b=1.0704e-07..1.7694e-05, t_p1e=1.0707e-07..1.7681e-05, t_p2e=1.0345e-07..1.7685e-05, t_p1i=1.1647e-07..1.7685e-05, t_p1ib=1.1672e-07..1.7685e-05, t_dp=1.3788e-05..2.16e-05, t_dpb=1.3787e-05..2.16e-05, t_dn=1.0727e-07..1.7694e-05, t_dnb=1.0748e-07..1.7694e-05, t_dps=1.3788e-05..1.9648e-05, t_dpsb=1.3788e-05..1.9647e-05, t_dns=1.0769e-07..1.7694e-05, t_dnsb=1.0751e-07..1.7694e-05, rstc_at_release=1.08, p1_fall=5.9658e-06, p1_rise=7.928e-06, rstc_fall=5.975e-06, gap_ns=8.027, select_gap_ns=8.32, lead_ns=3.22, dac_overlap_v=0.0035045, rstc_margin_ns=9.2, logic_errors=0, latency_ns=16.74
   row ota1_gain, met on the schematic: 88.2247 dB (at least 80) at slow_cold
   row int1_settle, met on the schematic: 710.53 ns (at most 1500) at slow_cold
   row pm_int1, met on the schematic: 83.29 deg (at least 55) at slow_cold
   row pm_int2, met on the schematic: 85.42 deg (at least 55) at slow_cold
   row pm_boost_n1, met on the schematic: 53.05 deg (at least 45) at slow_cold
   row pm_boost_n2, met on the schematic: 52.32 deg (at least 45) at slow_cold
   row pm_boost_p1, met on the schematic: 54.6 deg (at least 45) at slow_cold
   row pm_boost_p2, met on the schematic: 52.23 deg (at least 45) at slow_cold
   row pm_cmfb1, met on the schematic: 84.65 deg (at least 45) at slow_cold
   row pm_cmfb2, met on the schematic: 76.82 deg (at least 45) at slow_cold
   row startup, met on the schematic: 12.89 us (at most 50) at slow_cold
   row vg1_after_reset, met on the schematic: 0.2991 V (at least 0.25, at most 0.35) at slow_cold
   row vg2_after_reset, met on the schematic: 0.3 V (at least 0.25, at most 0.35) at slow_cold
   row clkgen_gap, met on the schematic: 8.027 ns (at least 2) at slow_cold
   row clkgen_select_gap, met on the schematic: 8.32 ns (at least 2) at slow_cold
   row clkgen_lead, met on the schematic: 3.22 ns (at least 0.5) at slow_cold
   row clkgen_dac_overlap, met on the schematic: 0.003504458 V (at most 0.1) at slow_cold
   row clkgen_rstc, met on the schematic: 9.2 ns (at least 1) at slow_cold
   row clkgen_logic, met on the schematic: 0 (at most 0) at slow_cold
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/slow_cold/spec

fast_hot_low
------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner fast_hot_low -j 1 --out /work/main/build/crossings/fast_hot_low`` (exit 0)

::

   ota1_gain fast_hot_low: vo=-0.30309..0.2967, vi=0.00099951..0.0010375, vi_prev=0.00099952..0.0010375, vc=0.52766..0.53112, gain_min_db=83.499, input_drift_max=0.00045822
   int1_settle fast_hot_low: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1024e-05, start_s1_v=0.26823, start_p=0.66242, start_n=0.39419, final_s1_v=0.11796, early_s1=0.11796, last_out=4.1485e-05, start_out_v=0.66242, step_v=-0.15027, drift_uv=-2.5, settle_ns=460.17
   stb fast_hot_low: fc_int1_p1_mhz=4.189, pm_int1_p1_deg=78.78, fc_int1_p2_mhz=3.273, pm_int1_p2_deg=81.96, pm_int1_deg=78.78, fc_int2_p1_mhz=9.135, pm_int2_p1_deg=78.7, fc_int2_p2_mhz=2.716, pm_int2_p2_deg=87.14, pm_int2_deg=78.7, fc_boost_n1_p1_mhz=11.24, pm_boost_n1_p1_deg=53.1, fc_boost_n1_p2_mhz=11.21, pm_boost_n1_p2_deg=53.38, pm_boost_n1_deg=53.1, fc_boost_n2_p1_mhz=11.32, pm_boost_n2_p1_deg=52.47, fc_boost_n2_p2_mhz=11.29, pm_boost_n2_p2_deg=52.76, pm_boost_n2_deg=52.47, fc_boost_p1_p1_mhz=30.57, pm_boost_p1_p1_deg=55.54, fc_boost_p1_p2_mhz=30.67, pm_boost_p1_p2_deg=55.57, pm_boost_p1_deg=55.54, fc_boost_p2_p1_mhz=28.9, pm_boost_p2_p1_deg=53.22, fc_boost_p2_p2_mhz=28.99, pm_boost_p2_p2_deg=53.33, pm_boost_p2_deg=53.22 and 14 more
   startup fast_hot_low: bias_us=11.91, settle_bias_us=7.422, settle_int1_us=7.812, settle_int2_us=7.812, settle_trimdac_us=8.008, settle_logic_us=11.91, settle_line_ota1_us=7.617, settle_line_ota2_us=7.617, settle_line_trim_us=7.617, vg1_reset_v=0.3, vg1_v=0.2999, vg2_reset_v=0.3, vg2_v=0.3099
   clkgen fast_hot_low: t_p1=1.0904e-07..1.7682e-05, t_p1b=1.0928e-07..1.7683e-05, t_p2=1.0456e-07..1.7687e-05, t_p2b=1.0475e-07..1.7687e-05, t_p1e=1.0476e-07..1.7681e-05, t_p2e=1.03e-07..1.7683e-05, t_p1i=1.0953e-07..1.7683e-05, t_p1ib=1.0967e-07..1.7683e-05, t_dp=1.3781e-05..2.1594e-05, t_dpb=1.3781e-05..2.1593e-05, t_dn=1.0487e-07..1.7687e-05, t_dnb=1.05e-07..1.7687e-05, t_dps=1.3781e-05..1.9641e-05, t_dpsb=1.3781e-05..1.9641e-05, t_dns=1.0512e-07..1.7687e-05, t_dnsb=1.0502e-07..1.7687e-05, rstc_at_release=1.08, p1_fall=5.9637e-06, p1_rise=7.9215e-06, rstc_fall=5.9683e-06, gap_ns=4.133, select_gap_ns=4.25, lead_ns=1.556, dac_overlap_v=0.0045506, rstc_margin_ns=4.625, logic_errors=0, latency_ns=9.668
   row ota1_gain, met on the schematic: 83.4995 dB (at least 80) at fast_hot_low
   row int1_settle, met on the schematic: 460.17 ns (at most 1500) at fast_hot_low
   row pm_int1, met on the schematic: 78.78 deg (at least 55) at fast_hot_low
   row pm_int2, met on the schematic: 78.7 deg (at least 55) at fast_hot_low
   row pm_boost_n1, met on the schematic: 53.1 deg (at least 45) at fast_hot_low
   row pm_boost_n2, met on the schematic: 52.47 deg (at least 45) at fast_hot_low
   row pm_boost_p1, met on the schematic: 55.54 deg (at least 45) at fast_hot_low
   row pm_boost_p2, met on the schematic: 53.22 deg (at least 45) at fast_hot_low
   row pm_cmfb1, met on the schematic: 86.19 deg (at least 45) at fast_hot_low
   row pm_cmfb2, met on the schematic: 80 deg (at least 45) at fast_hot_low
   row startup, met on the schematic: 11.91 us (at most 50) at fast_hot_low
   row vg1_after_reset, met on the schematic: 0.2999 V (at least 0.25, at most 0.35) at fast_hot_low
   row vg2_after_reset, met on the schematic: 0.3099 V (at least 0.25, at most 0.35) at fast_hot_low
   row clkgen_gap, met on the schematic: 4.133 ns (at least 2) at fast_hot_low
   row clkgen_select_gap, met on the schematic: 4.25 ns (at least 2) at fast_hot_low
   row clkgen_lead, met on the schematic: 1.556 ns (at least 0.5) at fast_hot_low
   row clkgen_dac_overlap, met on the schematic: 0.004550595 V (at most 0.1) at fast_hot_low
   row clkgen_rstc, met on the schematic: 4.625 ns (at least 1) at fast_hot_low
   row clkgen_logic, met on the schematic: 0 (at most 0) at fast_hot_low
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/fast_hot_low/spec

fast_cold_high
--------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner fast_cold_high -j 1 --out /work/main/build/crossings/fast_cold_high`` (exit 0)

::

   ota1_gain fast_cold_high: vo=-0.30231..0.29756, vi=0.00079545..0.00081852, vi_prev=0.00079546..0.00081852, vc=0.53704..0.54046, gain_min_db=88.226, input_drift_max=0.00038927
   int1_settle fast_cold_high: supply=1.32, clock_fall=4.1018e-05, phase2_start=4.1022e-05, start_s1_v=0.26862, start_p=0.68043, start_n=0.41181, final_s1_v=0.11839, early_s1=0.11839, last_out=4.1498e-05, start_out_v=0.68043, step_v=-0.15023, drift_uv=-2, settle_ns=475.9
   stb fast_cold_high: fc_int1_p1_mhz=4.344, pm_int1_p1_deg=78.73, fc_int1_p2_mhz=3.4, pm_int1_p2_deg=81.7, pm_int1_deg=78.73, fc_int2_p1_mhz=9.486, pm_int2_p1_deg=78.7, fc_int2_p2_mhz=2.823, pm_int2_p2_deg=86.94, pm_int2_deg=78.7, fc_boost_n1_p1_mhz=12.02, pm_boost_n1_p1_deg=52.54, fc_boost_n1_p2_mhz=12, pm_boost_n1_p2_deg=52.81, pm_boost_n1_deg=52.54, fc_boost_n2_p1_mhz=12.11, pm_boost_n2_p1_deg=51.87, fc_boost_n2_p2_mhz=12.09, pm_boost_n2_p2_deg=52.14, pm_boost_n2_deg=51.87, fc_boost_p1_p1_mhz=31.4, pm_boost_p1_p1_deg=53.85, fc_boost_p1_p2_mhz=31.47, pm_boost_p1_p2_deg=53.96, pm_boost_p1_deg=53.85, fc_boost_p2_p1_mhz=29.62, pm_boost_p2_p1_deg=51.67, fc_boost_p2_p2_mhz=29.69, pm_boost_p2_p2_deg=51.85, pm_boost_p2_deg=51.67 and 14 more
   startup fast_cold_high: bias_us=11.91, settle_bias_us=7.617, settle_int1_us=10.35, settle_int2_us=8.203, settle_trimdac_us=8.789, settle_logic_us=11.91, settle_line_ota1_us=7.812, settle_line_ota2_us=7.812, settle_line_trim_us=7.812, vg1_reset_v=0.3, vg1_v=0.2996, vg2_reset_v=0.3, vg2_v=0.3018
   clkgen fast_cold_high: t_p1=1.0686e-07..1.7682e-05, t_p1b=1.0699e-07..1.7682e-05, t_p2=1.0393e-07..1.7685e-05, t_p2b=1.0405e-07..1.7685e-05, t_p1e=1.0406e-07..1.7681e-05, t_p2e=1.0285e-07..1.7682e-05, t_p1i=1.0713e-07..1.7682e-05, t_p1ib=1.0721e-07..1.7682e-05, t_dp=1.3779e-05..2.1591e-05, t_dpb=1.3779e-05..2.1591e-05, t_dn=1.0413e-07..1.7685e-05, t_dnb=1.0422e-07..1.7685e-05, t_dps=1.3779e-05..1.9638e-05, t_dpsb=1.3779e-05..1.9638e-05, t_dns=1.043e-07..1.7685e-05, t_dnsb=1.0424e-07..1.7685e-05, rstc_at_release=1.32, p1_fall=5.9631e-06, p1_rise=7.9194e-06, rstc_fall=5.9662e-06, gap_ns=2.739, select_gap_ns=2.8, lead_ns=1.06, dac_overlap_v=0.0064323, rstc_margin_ns=3.038, logic_errors=0, latency_ns=7.22
   row ota1_gain, met on the schematic: 88.2257 dB (at least 80) at fast_cold_high
   row int1_settle, met on the schematic: 475.9 ns (at most 1500) at fast_cold_high
   row pm_int1, met on the schematic: 78.73 deg (at least 55) at fast_cold_high
   row pm_int2, met on the schematic: 78.7 deg (at least 55) at fast_cold_high
   row pm_boost_n1, met on the schematic: 52.54 deg (at least 45) at fast_cold_high
   row pm_boost_n2, met on the schematic: 51.87 deg (at least 45) at fast_cold_high
   row pm_boost_p1, met on the schematic: 53.85 deg (at least 45) at fast_cold_high
   row pm_boost_p2, met on the schematic: 51.67 deg (at least 45) at fast_cold_high
   row pm_cmfb1, met on the schematic: 86.31 deg (at least 45) at fast_cold_high
   row pm_cmfb2, met on the schematic: 79.29 deg (at least 45) at fast_cold_high
   row startup, met on the schematic: 11.91 us (at most 50) at fast_cold_high
   row vg1_after_reset, met on the schematic: 0.2996 V (at least 0.25, at most 0.35) at fast_cold_high
   row vg2_after_reset, met on the schematic: 0.3018 V (at least 0.25, at most 0.35) at fast_cold_high
   row clkgen_gap, met on the schematic: 2.739 ns (at least 2) at fast_cold_high
   row clkgen_select_gap, met on the schematic: 2.8 ns (at least 2) at fast_cold_high
   row clkgen_lead, met on the schematic: 1.06 ns (at least 0.5) at fast_cold_high
   row clkgen_dac_overlap, met on the schematic: 0.006432313 V (at most 0.1) at fast_cold_high
   row clkgen_rstc, met on the schematic: 3.038 ns (at least 1) at fast_cold_high
   row clkgen_logic, met on the schematic: 0 (at most 0) at fast_cold_high
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/fast_cold_high/spec

slow_passives_fast
------------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner slow_passives_fast -j 1 --out /work/main/build/crossings/slow_passives_fast`` (exit 0)

::

   ota1_gain slow_passives_fast: vo=-0.30502..0.29489, vi=0.00080082..0.0008252, vi_prev=0.00080083..0.0008252, vc=0.54457..0.54808, gain_min_db=87.734, input_drift_max=0.00056929
   int1_settle slow_passives_fast: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1029e-05, start_s1_v=0.26846, start_p=0.67352, start_n=0.40506, final_s1_v=0.11823, early_s1=0.11823, last_out=4.1532e-05, start_out_v=0.67352, step_v=-0.15024, drift_uv=-0.4, settle_ns=503.4
   stb slow_passives_fast: fc_int1_p1_mhz=4.411, pm_int1_p1_deg=81.28, fc_int1_p2_mhz=3.286, pm_int1_p2_deg=83, pm_int1_deg=81.28, fc_int2_p1_mhz=9.751, pm_int2_p1_deg=83.53, fc_int2_p2_mhz=2.689, pm_int2_p2_deg=87.68, pm_int2_deg=83.53, fc_boost_n1_p1_mhz=11.86, pm_boost_n1_p1_deg=52.03, fc_boost_n1_p2_mhz=11.8, pm_boost_n1_p2_deg=52.41, pm_boost_n1_deg=52.03, fc_boost_n2_p1_mhz=11.94, pm_boost_n2_p1_deg=51.3, fc_boost_n2_p2_mhz=11.88, pm_boost_n2_p2_deg=51.69, pm_boost_n2_deg=51.3, fc_boost_p1_p1_mhz=27.3, pm_boost_p1_p1_deg=54.3, fc_boost_p1_p2_mhz=27.39, pm_boost_p1_p2_deg=54.28, pm_boost_p1_deg=54.28, fc_boost_p2_p1_mhz=25.78, pm_boost_p2_p1_deg=51.92, fc_boost_p2_p2_mhz=25.87, pm_boost_p2_p2_deg=51.95, pm_boost_p2_deg=51.92 and 14 more
   startup slow_passives_fast: bias_us=12.7, settle_bias_us=11.52, settle_int1_us=12.7, settle_int2_us=12.11, settle_trimdac_us=12.7, settle_logic_us=11.91, settle_line_ota1_us=11.72, settle_line_ota2_us=11.72, settle_line_trim_us=11.72, vg1_reset_v=0.3, vg1_v=0.2993, vg2_reset_v=0.3, vg2_v=0.2997
   clkgen slow_passives_fast: t_p1=1.1366e-07..1.7684e-05, t_p1b=1.1417e-07..1.7684e-05, t_p2=1.062e-07..1.7691e-05, t_p2b=1.0654e-07..1.7692e-05, t_p1e=1.0658e-07..1.7681e-05, t_p2e=1.0345e-07..1.7684e-05, t_p1i=1.1459e-07..1.7685e-05, t_p1ib=1.1484e-07..1.7685e-05, t_dp=1.3786e-05..2.1598e-05, t_dpb=1.3786e-05..2.1598e-05, t_dn=1.0676e-07..1.7692e-05, t_dnb=1.0697e-07..1.7692e-05, t_dps=1.3786e-05..1.9646e-05, t_dpsb=1.3786e-05..1.9646e-05, t_dns=1.0717e-07..1.7692e-05, t_dnsb=1.07e-07..1.7692e-05, rstc_at_release=1.08, p1_fall=5.9653e-06, p1_rise=7.9262e-06, rstc_fall=5.9731e-06, gap_ns=6.763, select_gap_ns=7, lead_ns=2.75, dac_overlap_v=0.0033333, rstc_margin_ns=7.804, logic_errors=0, latency_ns=14.85
   row ota1_gain, met on the schematic: 87.7342 dB (at least 80) at slow_passives_fast
   row int1_settle, met on the schematic: 503.4 ns (at most 1500) at slow_passives_fast
   row pm_int1, met on the schematic: 81.28 deg (at least 55) at slow_passives_fast
   row pm_int2, met on the schematic: 83.53 deg (at least 55) at slow_passives_fast
   row pm_boost_n1, met on the schematic: 52.03 deg (at least 45) at slow_passives_fast
   row pm_boost_n2, met on the schematic: 51.3 deg (at least 45) at slow_passives_fast
   row pm_boost_p1, met on the schematic: 54.28 deg (at least 45) at slow_passives_fast
   row pm_boost_p2, met on the schematic: 51.92 deg (at least 45) at slow_passives_fast
   row pm_cmfb1, met on the schematic: 84.02 deg (at least 45) at slow_passives_fast
   row pm_cmfb2, met on the schematic: 76.14 deg (at least 45) at slow_passives_fast
   row startup, met on the schematic: 12.7 us (at most 50) at slow_passives_fast
   row vg1_after_reset, met on the schematic: 0.2993 V (at least 0.25, at most 0.35) at slow_passives_fast
   row vg2_after_reset, met on the schematic: 0.2997 V (at least 0.25, at most 0.35) at slow_passives_fast
   row clkgen_gap, met on the schematic: 6.763 ns (at least 2) at slow_passives_fast
   row clkgen_select_gap, met on the schematic: 7 ns (at least 2) at slow_passives_fast
   row clkgen_lead, met on the schematic: 2.75 ns (at least 0.5) at slow_passives_fast
   row clkgen_dac_overlap, met on the schematic: 0.003333255 V (at most 0.1) at slow_passives_fast
   row clkgen_rstc, met on the schematic: 7.804 ns (at least 1) at slow_passives_fast
   row clkgen_logic, met on the schematic: 0 (at most 0) at slow_passives_fast
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/slow_passives_fast/spec

fast_passives_slow
------------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner fast_passives_slow -j 1 --out /work/main/build/crossings/fast_passives_slow`` (exit 0)

::

   ota1_gain fast_passives_slow: vo=-0.30269..0.29713, vi=0.00096191..0.00099362, vi_prev=0.00096192..0.00099363, vc=0.52848..0.53124, gain_min_db=85.265, input_drift_max=0.00072688
   int1_settle fast_passives_slow: supply=1.32, clock_fall=4.1018e-05, phase2_start=4.1023e-05, start_s1_v=0.26817, start_p=0.67458, start_n=0.40641, final_s1_v=0.11801, early_s1=0.11801, last_out=4.165e-05, start_out_v=0.67458, step_v=-0.15016, drift_uv=-2.6, settle_ns=626.84
   stb fast_passives_slow: fc_int1_p1_mhz=3.407, pm_int1_p1_deg=80.19, fc_int1_p2_mhz=2.543, pm_int1_p2_deg=83.23, pm_int1_deg=80.19, fc_int2_p1_mhz=7.346, pm_int2_p1_deg=79.86, fc_int2_p2_mhz=2.005, pm_int2_p2_deg=87.57, pm_int2_deg=79.86, fc_boost_n1_p1_mhz=9.888, pm_boost_n1_p1_deg=53.64, fc_boost_n1_p2_mhz=9.872, pm_boost_n1_p2_deg=53.93, pm_boost_n1_deg=53.64, fc_boost_n2_p1_mhz=9.969, pm_boost_n2_p1_deg=53.02, fc_boost_n2_p2_mhz=9.952, pm_boost_n2_p2_deg=53.31, pm_boost_n2_deg=53.02, fc_boost_p1_p1_mhz=28.28, pm_boost_p1_p1_deg=53.6, fc_boost_p1_p2_mhz=28.33, pm_boost_p1_p2_deg=53.75, pm_boost_p1_deg=53.6, fc_boost_p2_p1_mhz=26.66, pm_boost_p2_p1_deg=51.38, fc_boost_p2_p2_mhz=26.71, pm_boost_p2_p2_deg=51.59, pm_boost_p2_deg=51.38 and 14 more
   startup fast_passives_slow: bias_us=11.91, settle_bias_us=6.445, settle_int1_us=10.55, settle_int2_us=7.031, settle_trimdac_us=7.227, settle_logic_us=11.91, settle_line_ota1_us=6.641, settle_line_ota2_us=6.641, settle_line_trim_us=6.641, vg1_reset_v=0.3, vg1_v=0.2998, vg2_reset_v=0.3, vg2_v=0.309
   clkgen fast_passives_slow: t_p1=1.0781e-07..1.7682e-05, t_p1b=1.0795e-07..1.7682e-05, t_p2=1.0412e-07..1.7686e-05, t_p2b=1.0424e-07..1.7686e-05, t_p1e=1.0426e-07..1.7681e-05, t_p2e=1.0281e-07..1.7682e-05, t_p1i=1.0809e-07..1.7682e-05, t_p1ib=1.0818e-07..1.7682e-05, t_dp=1.378e-05..2.1592e-05, t_dpb=1.378e-05..2.1592e-05, t_dn=1.0432e-07..1.7686e-05, t_dnb=1.0443e-07..1.7686e-05, t_dps=1.378e-05..1.9639e-05, t_dpsb=1.378e-05..1.9639e-05, t_dns=1.045e-07..1.7686e-05, t_dnsb=1.0444e-07..1.7686e-05, rstc_at_release=1.32, p1_fall=5.9634e-06, p1_rise=7.9203e-06, rstc_fall=5.9671e-06, gap_ns=3.472, select_gap_ns=3.54, lead_ns=1.286, dac_overlap_v=0.0053443, rstc_margin_ns=3.771, logic_errors=0, latency_ns=8.2
   row ota1_gain, met on the schematic: 85.2654 dB (at least 80) at fast_passives_slow
   row int1_settle, met on the schematic: 626.84 ns (at most 1500) at fast_passives_slow
   row pm_int1, met on the schematic: 80.19 deg (at least 55) at fast_passives_slow
   row pm_int2, met on the schematic: 79.86 deg (at least 55) at fast_passives_slow
   row pm_boost_n1, met on the schematic: 53.64 deg (at least 45) at fast_passives_slow
   row pm_boost_n2, met on the schematic: 53.02 deg (at least 45) at fast_passives_slow
   row pm_boost_p1, met on the schematic: 53.6 deg (at least 45) at fast_passives_slow
   row pm_boost_p2, met on the schematic: 51.38 deg (at least 45) at fast_passives_slow
   row pm_cmfb1, met on the schematic: 86.41 deg (at least 45) at fast_passives_slow
   row pm_cmfb2, met on the schematic: 80.1 deg (at least 45) at fast_passives_slow
   row startup, met on the schematic: 11.91 us (at most 50) at fast_passives_slow
   row vg1_after_reset, met on the schematic: 0.2998 V (at least 0.25, at most 0.35) at fast_passives_slow
   row vg2_after_reset, met on the schematic: 0.309 V (at least 0.25, at most 0.35) at fast_passives_slow
   row clkgen_gap, met on the schematic: 3.472 ns (at least 2) at fast_passives_slow
   row clkgen_select_gap, met on the schematic: 3.54 ns (at least 2) at fast_passives_slow
   row clkgen_lead, met on the schematic: 1.286 ns (at least 0.5) at fast_passives_slow
   row clkgen_dac_overlap, met on the schematic: 0.0053443 V (at most 0.1) at fast_passives_slow
   row clkgen_rstc, met on the schematic: 3.771 ns (at least 1) at fast_passives_slow
   row clkgen_logic, met on the schematic: 0 (at most 0) at fast_passives_slow
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/fast_passives_slow/spec
