Crossings
=========

Each block's shortest bench runs once at the crossings of process, supply, temperature and passives that the specification's ranges allow, from crossings/crossings.toml, which CI does not run. Made by ``make crossings`` (tools/sweep.py). Every case below gives its command and the lines that ``signoff sim`` printed, failures too.

slow_cold
---------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner slow_cold -j 1 --out /work/main/build/crossings/slow_cold`` (exit 0)

::

   ota1_gain slow_cold: vo=-0.30684..0.29308, vi=0.00072586..0.00074894, vi_prev=0.00072586..0.00074894, vc=0.54603..0.54606, gain_min_db=88.217, input_drift_max=7.8534e-05
   int1_settle slow_cold: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.103e-05, start_s1_v=0.26849, start_p=0.67581, start_n=0.40732, final_s1_v=0.11837, early_s1=0.11837, last_out=4.1735e-05, start_out_v=0.67581, step_v=-0.15012, drift_uv=-0.3, settle_ns=704.93
   stb slow_cold: fc_int1_p1_mhz=3.603, pm_int1_p1_deg=83.54, fc_int1_p2_mhz=2.547, pm_int1_p2_deg=84.75, pm_int1_deg=83.54, fc_int2_p1_mhz=7.708, pm_int2_p1_deg=85.42, fc_int2_p2_mhz=1.953, pm_int2_p2_deg=88.24, pm_int2_deg=85.42, fc_boost_n1_p1_mhz=12.89, pm_boost_n1_p1_deg=54.71, fc_boost_n1_p2_mhz=12.86, pm_boost_n1_p2_deg=55.08, pm_boost_n1_deg=54.71, fc_boost_n2_p1_mhz=12.89, pm_boost_n2_p1_deg=54.76, fc_boost_n2_p2_mhz=12.86, pm_boost_n2_p2_deg=55.11, pm_boost_n2_deg=54.76, fc_boost_p1_p1_mhz=30.69, pm_boost_p1_p1_deg=58.02, fc_boost_p1_p2_mhz=30.78, pm_boost_p1_p2_deg=57.83, pm_boost_p1_deg=57.83, fc_boost_p2_p1_mhz=30.68, pm_boost_p2_p1_deg=58.02, fc_boost_p2_p2_mhz=30.78, pm_boost_p2_p2_deg=57.83, pm_boost_p2_deg=57.83 and 14 more
   startup slow_cold: bias_us=12.89, settle_bias_us=11.52, settle_int1_us=12.7, settle_int2_us=12.11, settle_trimdac_us=12.89, settle_logic_us=11.91, settle_line_ota1_us=11.72, settle_line_ota2_us=11.72, settle_line_trim_us=11.72, vg1_reset_v=0.3, vg1_v=0.2995, vg2_reset_v=0.3, vg2_v=0.2995
   clkgen slow_cold: t_p1=1.1548e-07..1.7685e-05, t_p1b=1.1604e-07..1.7685e-05, t_p2=1.0668e-07..1.7693e-05, t_p2b=1.0704e-07..1.7694e-05, t_p1e=1.0707e-07..1.7681e-05, t_p2e=1.0345e-07..1.7685e-05, t_p1i=1.1647e-07..1.7685e-05, t_p1ib=1.1672e-07..1.7685e-05, t_dp=1.3788e-05..2.16e-05, t_dpb=1.3787e-05..2.16e-05, t_dn=1.0727e-07..1.7694e-05, t_dnb=1.0748e-07..1.7694e-05, t_dps=1.3788e-05..1.9648e-05, t_dpsb=1.3788e-05..1.9647e-05, t_dns=1.0769e-07..1.7694e-05, t_dnsb=1.0751e-07..1.7694e-05, rstc_at_release=1.08, p1_fall=5.9658e-06, p1_rise=7.928e-06, rstc_fall=5.975e-06, gap_ns=8.027, select_gap_ns=8.32, lead_ns=3.22, dac_overlap_v=0.0035045, rstc_margin_ns=9.2, logic_errors=0, latency_ns=16.74
   row ota1_gain, met on the schematic: 88.2167 dB (at least 80) at slow_cold
   row int1_settle, met on the schematic: 704.93 ns (at most 1500) at slow_cold
   row pm_int1, met on the schematic: 83.54 deg (at least 55) at slow_cold
   row pm_int2, met on the schematic: 85.42 deg (at least 55) at slow_cold
   row pm_boost_n1, met on the schematic: 54.71 deg (at least 45) at slow_cold
   row pm_boost_n2, met on the schematic: 54.76 deg (at least 45) at slow_cold
   row pm_boost_p1, met on the schematic: 57.83 deg (at least 45) at slow_cold
   row pm_boost_p2, met on the schematic: 57.83 deg (at least 45) at slow_cold
   row pm_cmfb1, met on the schematic: 84.36 deg (at least 45) at slow_cold
   row pm_cmfb2, met on the schematic: 76.83 deg (at least 45) at slow_cold
   row startup, met on the schematic: 12.89 us (at most 50) at slow_cold
   row vg1_after_reset, met on the schematic: 0.2995 V (at least 0.25, at most 0.35) at slow_cold
   row vg2_after_reset, met on the schematic: 0.2995 V (at least 0.25, at most 0.35) at slow_cold
   row clkgen_gap, met on the schematic: 8.027 ns (at least 2) at slow_cold
   row clkgen_select_gap, met on the schematic: 8.32 ns (at least 2) at slow_cold
   row clkgen_lead, met on the schematic: 3.22 ns (at least 0.5) at slow_cold
   row clkgen_dac_overlap, met on the schematic: 0.003504458 V (at most 0.1) at slow_cold
   row clkgen_rstc, met on the schematic: 9.2 ns (at least 1) at slow_cold
   row clkgen_logic, met on the schematic: 0 (at most 0) at slow_cold
   Not a sign-off. Schematic of bias, trimdac, ota1, clkgen, comparator and 3 more; runs in build/crossings/slow_cold/spec

fast_hot_low
------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner fast_hot_low -j 1 --out /work/main/build/crossings/fast_hot_low`` (exit 0)

::

   ota1_gain fast_hot_low: vo=-0.30284..0.29696, vi=0.00094959..0.00098774, vi_prev=0.00094959..0.00098773, vc=0.52898..0.52916, gain_min_db=83.552, input_drift_max=0.00019574
   int1_settle fast_hot_low: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1024e-05, start_s1_v=0.26833, start_p=0.66255, start_n=0.39422, final_s1_v=0.11806, early_s1=0.11807, last_out=4.1479e-05, start_out_v=0.66255, step_v=-0.15026, drift_uv=-2.7, settle_ns=454.21
   stb fast_hot_low: fc_int1_p1_mhz=4.279, pm_int1_p1_deg=78.96, fc_int1_p2_mhz=3.322, pm_int1_p2_deg=82.15, pm_int1_deg=78.96, fc_int2_p1_mhz=9.135, pm_int2_p1_deg=78.7, fc_int2_p2_mhz=2.716, pm_int2_p2_deg=87.15, pm_int2_deg=78.7, fc_boost_n1_p1_mhz=13.81, pm_boost_n1_p1_deg=54.67, fc_boost_n1_p2_mhz=13.81, pm_boost_n1_p2_deg=54.9, pm_boost_n1_deg=54.67, fc_boost_n2_p1_mhz=13.81, pm_boost_n2_p1_deg=54.74, fc_boost_n2_p2_mhz=13.81, pm_boost_n2_p2_deg=54.97, pm_boost_n2_deg=54.74, fc_boost_p1_p1_mhz=40.13, pm_boost_p1_p1_deg=59.64, fc_boost_p1_p2_mhz=40.23, pm_boost_p1_p2_deg=59.43, pm_boost_p1_deg=59.43, fc_boost_p2_p1_mhz=40.11, pm_boost_p2_p1_deg=59.65, fc_boost_p2_p2_mhz=40.21, pm_boost_p2_p2_deg=59.44, pm_boost_p2_deg=59.44 and 14 more
   startup fast_hot_low: bias_us=11.91, settle_bias_us=7.422, settle_int1_us=7.812, settle_int2_us=7.812, settle_trimdac_us=7.812, settle_logic_us=11.91, settle_line_ota1_us=7.617, settle_line_ota2_us=7.617, settle_line_trim_us=7.617, vg1_reset_v=0.3, vg1_v=0.3005, vg2_reset_v=0.3, vg2_v=0.3089
   clkgen fast_hot_low: t_p1=1.0904e-07..1.7682e-05, t_p1b=1.0928e-07..1.7683e-05, t_p2=1.0456e-07..1.7687e-05, t_p2b=1.0475e-07..1.7687e-05, t_p1e=1.0476e-07..1.7681e-05, t_p2e=1.03e-07..1.7683e-05, t_p1i=1.0953e-07..1.7683e-05, t_p1ib=1.0967e-07..1.7683e-05, t_dp=1.3781e-05..2.1594e-05, t_dpb=1.3781e-05..2.1593e-05, t_dn=1.0487e-07..1.7687e-05, t_dnb=1.05e-07..1.7687e-05, t_dps=1.3781e-05..1.9641e-05, t_dpsb=1.3781e-05..1.9641e-05, t_dns=1.0512e-07..1.7687e-05, t_dnsb=1.0502e-07..1.7687e-05, rstc_at_release=1.08, p1_fall=5.9637e-06, p1_rise=7.9215e-06, rstc_fall=5.9683e-06, gap_ns=4.133, select_gap_ns=4.25, lead_ns=1.556, dac_overlap_v=0.0045506, rstc_margin_ns=4.625, logic_errors=0, latency_ns=9.668
   row ota1_gain, met on the schematic: 83.5522 dB (at least 80) at fast_hot_low
   row int1_settle, met on the schematic: 454.21 ns (at most 1500) at fast_hot_low
   row pm_int1, met on the schematic: 78.96 deg (at least 55) at fast_hot_low
   row pm_int2, met on the schematic: 78.7 deg (at least 55) at fast_hot_low
   row pm_boost_n1, met on the schematic: 54.67 deg (at least 45) at fast_hot_low
   row pm_boost_n2, met on the schematic: 54.74 deg (at least 45) at fast_hot_low
   row pm_boost_p1, met on the schematic: 59.43 deg (at least 45) at fast_hot_low
   row pm_boost_p2, met on the schematic: 59.44 deg (at least 45) at fast_hot_low
   row pm_cmfb1, met on the schematic: 85.5 deg (at least 45) at fast_hot_low
   row pm_cmfb2, met on the schematic: 80 deg (at least 45) at fast_hot_low
   row startup, met on the schematic: 11.91 us (at most 50) at fast_hot_low
   row vg1_after_reset, met on the schematic: 0.3005 V (at least 0.25, at most 0.35) at fast_hot_low
   row vg2_after_reset, met on the schematic: 0.3089 V (at least 0.25, at most 0.35) at fast_hot_low
   row clkgen_gap, met on the schematic: 4.133 ns (at least 2) at fast_hot_low
   row clkgen_select_gap, met on the schematic: 4.25 ns (at least 2) at fast_hot_low
   row clkgen_lead, met on the schematic: 1.556 ns (at least 0.5) at fast_hot_low
   row clkgen_dac_overlap, met on the schematic: 0.004550595 V (at most 0.1) at fast_hot_low
   row clkgen_rstc, met on the schematic: 4.625 ns (at least 1) at fast_hot_low
   row clkgen_logic, met on the schematic: 0 (at most 0) at fast_hot_low
   Not a sign-off. Schematic of bias, trimdac, ota1, clkgen, comparator and 3 more; runs in build/crossings/fast_hot_low/spec

fast_cold_high
--------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner fast_cold_high -j 1 --out /work/main/build/crossings/fast_cold_high`` (exit 0)

::

   ota1_gain fast_cold_high: vo=-0.30215..0.29772, vi=0.00075547..0.00077854, vi_prev=0.00075547..0.00077854, vc=0.53551..0.53904, gain_min_db=88.228, input_drift_max=0.00025946
   int1_settle fast_cold_high: supply=1.32, clock_fall=4.1018e-05, phase2_start=4.1022e-05, start_s1_v=0.26869, start_p=0.67906, start_n=0.41037, final_s1_v=0.11847, early_s1=0.11847, last_out=4.1498e-05, start_out_v=0.67906, step_v=-0.15022, drift_uv=-2, settle_ns=475.38
   stb fast_cold_high: fc_int1_p1_mhz=4.343, pm_int1_p1_deg=78.75, fc_int1_p2_mhz=3.399, pm_int1_p2_deg=81.72, pm_int1_deg=78.75, fc_int2_p1_mhz=9.487, pm_int2_p1_deg=78.7, fc_int2_p2_mhz=2.823, pm_int2_p2_deg=86.94, pm_int2_deg=78.7, fc_boost_n1_p1_mhz=12.03, pm_boost_n1_p1_deg=52.63, fc_boost_n1_p2_mhz=12.01, pm_boost_n1_p2_deg=52.89, pm_boost_n1_deg=52.63, fc_boost_n2_p1_mhz=12.12, pm_boost_n2_p1_deg=51.96, fc_boost_n2_p2_mhz=12.1, pm_boost_n2_p2_deg=52.23, pm_boost_n2_deg=51.96, fc_boost_p1_p1_mhz=31.45, pm_boost_p1_p1_deg=54, fc_boost_p1_p2_mhz=31.52, pm_boost_p1_p2_deg=54.11, pm_boost_p1_deg=54, fc_boost_p2_p1_mhz=29.68, pm_boost_p2_p1_deg=51.82, fc_boost_p2_p2_mhz=29.75, pm_boost_p2_p2_deg=52.01, pm_boost_p2_deg=51.82 and 14 more
   startup fast_cold_high: bias_us=11.91, settle_bias_us=7.617, settle_int1_us=10.35, settle_int2_us=8.203, settle_trimdac_us=8.789, settle_logic_us=11.91, settle_line_ota1_us=7.812, settle_line_ota2_us=7.812, settle_line_trim_us=7.812, vg1_reset_v=0.3, vg1_v=0.2997, vg2_reset_v=0.3, vg2_v=0.3032
   clkgen fast_cold_high: t_p1=1.0686e-07..1.7682e-05, t_p1b=1.0699e-07..1.7682e-05, t_p2=1.0393e-07..1.7685e-05, t_p2b=1.0405e-07..1.7685e-05, t_p1e=1.0406e-07..1.7681e-05, t_p2e=1.0285e-07..1.7682e-05, t_p1i=1.0713e-07..1.7682e-05, t_p1ib=1.0721e-07..1.7682e-05, t_dp=1.3779e-05..2.1591e-05, t_dpb=1.3779e-05..2.1591e-05, t_dn=1.0413e-07..1.7685e-05, t_dnb=1.0422e-07..1.7685e-05, t_dps=1.3779e-05..1.9638e-05, t_dpsb=1.3779e-05..1.9638e-05, t_dns=1.043e-07..1.7685e-05, t_dnsb=1.0424e-07..1.7685e-05, rstc_at_release=1.32, p1_fall=5.9631e-06, p1_rise=7.9194e-06, rstc_fall=5.9662e-06, gap_ns=2.739, select_gap_ns=2.8, lead_ns=1.06, dac_overlap_v=0.0064323, rstc_margin_ns=3.038, logic_errors=0, latency_ns=7.22
   row ota1_gain, met on the schematic: 88.2276 dB (at least 80) at fast_cold_high
   row int1_settle, met on the schematic: 475.38 ns (at most 1500) at fast_cold_high
   row pm_int1, met on the schematic: 78.75 deg (at least 55) at fast_cold_high
   row pm_int2, met on the schematic: 78.7 deg (at least 55) at fast_cold_high
   row pm_boost_n1, met on the schematic: 52.63 deg (at least 45) at fast_cold_high
   row pm_boost_n2, met on the schematic: 51.96 deg (at least 45) at fast_cold_high
   row pm_boost_p1, met on the schematic: 54 deg (at least 45) at fast_cold_high
   row pm_boost_p2, met on the schematic: 51.82 deg (at least 45) at fast_cold_high
   row pm_cmfb1, met on the schematic: 86.27 deg (at least 45) at fast_cold_high
   row pm_cmfb2, met on the schematic: 79.29 deg (at least 45) at fast_cold_high
   row startup, met on the schematic: 11.91 us (at most 50) at fast_cold_high
   row vg1_after_reset, met on the schematic: 0.2997 V (at least 0.25, at most 0.35) at fast_cold_high
   row vg2_after_reset, met on the schematic: 0.3032 V (at least 0.25, at most 0.35) at fast_cold_high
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

   ota1_gain slow_passives_fast: vo=-0.30814..0.29177, vi=0.00075973..0.00078421, vi_prev=0.00075974..0.00078421, vc=0.54327..0.54674, gain_min_db=87.696, input_drift_max=0.00046539
   int1_settle slow_passives_fast: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1029e-05, start_s1_v=0.26855, start_p=0.67205, start_n=0.4035, final_s1_v=0.11832, early_s1=0.11832, last_out=4.1532e-05, start_out_v=0.67205, step_v=-0.15023, drift_uv=-0.3, settle_ns=502.98
   stb slow_passives_fast: fc_int1_p1_mhz=4.405, pm_int1_p1_deg=81.3, fc_int1_p2_mhz=3.286, pm_int1_p2_deg=83.02, pm_int1_deg=81.3, fc_int2_p1_mhz=9.751, pm_int2_p1_deg=83.54, fc_int2_p2_mhz=2.689, pm_int2_p2_deg=87.69, pm_int2_deg=83.54, fc_boost_n1_p1_mhz=11.87, pm_boost_n1_p1_deg=52.13, fc_boost_n1_p2_mhz=11.81, pm_boost_n1_p2_deg=52.51, pm_boost_n1_deg=52.13, fc_boost_n2_p1_mhz=11.95, pm_boost_n2_p1_deg=51.4, fc_boost_n2_p2_mhz=11.89, pm_boost_n2_p2_deg=51.79, pm_boost_n2_deg=51.4, fc_boost_p1_p1_mhz=27.35, pm_boost_p1_p1_deg=54.46, fc_boost_p1_p2_mhz=27.44, pm_boost_p1_p2_deg=54.44, pm_boost_p1_deg=54.44, fc_boost_p2_p1_mhz=25.83, pm_boost_p2_p1_deg=52.09, fc_boost_p2_p2_mhz=25.91, pm_boost_p2_p2_deg=52.13, pm_boost_p2_deg=52.09 and 14 more
   startup slow_passives_fast: bias_us=12.89, settle_bias_us=11.52, settle_int1_us=12.89, settle_int2_us=12.11, settle_trimdac_us=12.7, settle_logic_us=11.91, settle_line_ota1_us=11.72, settle_line_ota2_us=11.72, settle_line_trim_us=11.72, vg1_reset_v=0.3, vg1_v=0.2993, vg2_reset_v=0.3, vg2_v=0.3007
   clkgen slow_passives_fast: t_p1=1.1366e-07..1.7684e-05, t_p1b=1.1417e-07..1.7684e-05, t_p2=1.062e-07..1.7691e-05, t_p2b=1.0654e-07..1.7692e-05, t_p1e=1.0658e-07..1.7681e-05, t_p2e=1.0345e-07..1.7684e-05, t_p1i=1.1459e-07..1.7685e-05, t_p1ib=1.1484e-07..1.7685e-05, t_dp=1.3786e-05..2.1598e-05, t_dpb=1.3786e-05..2.1598e-05, t_dn=1.0676e-07..1.7692e-05, t_dnb=1.0697e-07..1.7692e-05, t_dps=1.3786e-05..1.9646e-05, t_dpsb=1.3786e-05..1.9646e-05, t_dns=1.0717e-07..1.7692e-05, t_dnsb=1.07e-07..1.7692e-05, rstc_at_release=1.08, p1_fall=5.9653e-06, p1_rise=7.9262e-06, rstc_fall=5.9731e-06, gap_ns=6.763, select_gap_ns=7, lead_ns=2.75, dac_overlap_v=0.0033333, rstc_margin_ns=7.804, logic_errors=0, latency_ns=14.85
   row ota1_gain, met on the schematic: 87.6964 dB (at least 80) at slow_passives_fast
   row int1_settle, met on the schematic: 502.98 ns (at most 1500) at slow_passives_fast
   row pm_int1, met on the schematic: 81.3 deg (at least 55) at slow_passives_fast
   row pm_int2, met on the schematic: 83.54 deg (at least 55) at slow_passives_fast
   row pm_boost_n1, met on the schematic: 52.13 deg (at least 45) at slow_passives_fast
   row pm_boost_n2, met on the schematic: 51.4 deg (at least 45) at slow_passives_fast
   row pm_boost_p1, met on the schematic: 54.44 deg (at least 45) at slow_passives_fast
   row pm_boost_p2, met on the schematic: 52.09 deg (at least 45) at slow_passives_fast
   row pm_cmfb1, met on the schematic: 83.97 deg (at least 45) at slow_passives_fast
   row pm_cmfb2, met on the schematic: 76.15 deg (at least 45) at slow_passives_fast
   row startup, met on the schematic: 12.89 us (at most 50) at slow_passives_fast
   row vg1_after_reset, met on the schematic: 0.2993 V (at least 0.25, at most 0.35) at slow_passives_fast
   row vg2_after_reset, met on the schematic: 0.3007 V (at least 0.25, at most 0.35) at slow_passives_fast
   row clkgen_gap, met on the schematic: 6.763 ns (at least 2) at slow_passives_fast
   row clkgen_select_gap, met on the schematic: 7 ns (at least 2) at slow_passives_fast
   row clkgen_lead, met on the schematic: 2.75 ns (at least 0.5) at slow_passives_fast
   row clkgen_dac_overlap, met on the schematic: 0.003333255 V (at most 0.1) at slow_passives_fast
   row clkgen_rstc, met on the schematic: 7.804 ns (at least 1) at slow_passives_fast
   row clkgen_logic, met on the schematic: 0 (at most 0) at slow_passives_fast
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/slow_passives_fast/spec

fast_passives_slow
------------------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner fast_passives_slow -j 1 --out /work/main/build/crossings/fast_passives_slow`` (exit 1)

::

   ota1_gain fast_passives_slow: vo=-0.30267..0.29716, vi=0.0009617..0.0009931, vi_prev=0.0009617..0.0009931, vc=0.5282..0.53114, gain_min_db=85.351, input_drift_max=0.0004892
   int1_settle fast_passives_slow: supply=1.32, clock_fall=4.1018e-05, phase2_start=4.1023e-05, start_s1_v=0.26817, start_p=0.67458, start_n=0.40641, final_s1_v=0.11801, early_s1=0.11801, last_out=4.165e-05, start_out_v=0.67458, step_v=-0.15016, drift_uv=-2.6, settle_ns=626.84
   stb fast_passives_slow: fc_int1_p1_mhz=3.407, pm_int1_p1_deg=80.19, fc_int1_p2_mhz=2.543, pm_int1_p2_deg=83.23, pm_int1_deg=80.19, fc_int2_p1_mhz=7.346, pm_int2_p1_deg=79.86, fc_int2_p2_mhz=2.005, pm_int2_p2_deg=87.57, pm_int2_deg=79.86, fc_boost_n1_p1_mhz=9.888, pm_boost_n1_p1_deg=53.64, fc_boost_n1_p2_mhz=9.872, pm_boost_n1_p2_deg=53.93, pm_boost_n1_deg=53.64, fc_boost_n2_p1_mhz=9.969, pm_boost_n2_p1_deg=53.02, fc_boost_n2_p2_mhz=9.952, pm_boost_n2_p2_deg=53.31, pm_boost_n2_deg=53.02, fc_boost_p1_p1_mhz=28.28, pm_boost_p1_p1_deg=53.6, fc_boost_p1_p2_mhz=28.33, pm_boost_p1_p2_deg=53.75, pm_boost_p1_deg=53.6, fc_boost_p2_p1_mhz=26.66, pm_boost_p2_p1_deg=51.38, fc_boost_p2_p2_mhz=26.71, pm_boost_p2_p2_deg=51.59, pm_boost_p2_deg=51.38 and 14 more
   startup fast_passives_slow: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.00859e-05, timestep = 1.25e-20: trouble with node "vdd", run simulation(s) aborted and 1 more; see build/crossings/fast_passives_slow/spec/startup/fast_passives_slow/run.log
   clkgen fast_passives_slow: t_p1=1.0781e-07..1.7682e-05, t_p1b=1.0795e-07..1.7682e-05, t_p2=1.0412e-07..1.7686e-05, t_p2b=1.0424e-07..1.7686e-05, t_p1e=1.0426e-07..1.7681e-05, t_p2e=1.0281e-07..1.7682e-05, t_p1i=1.0809e-07..1.7682e-05, t_p1ib=1.0818e-07..1.7682e-05, t_dp=1.378e-05..2.1592e-05, t_dpb=1.378e-05..2.1592e-05, t_dn=1.0432e-07..1.7686e-05, t_dnb=1.0443e-07..1.7686e-05, t_dps=1.378e-05..1.9639e-05, t_dpsb=1.378e-05..1.9639e-05, t_dns=1.045e-07..1.7686e-05, t_dnsb=1.0444e-07..1.7686e-05, rstc_at_release=1.32, p1_fall=5.9634e-06, p1_rise=7.9203e-06, rstc_fall=5.9671e-06, gap_ns=3.472, select_gap_ns=3.54, lead_ns=1.286, dac_overlap_v=0.0053443, rstc_margin_ns=3.771, logic_errors=0, latency_ns=8.2
   row ota1_gain, met on the schematic: 85.3507 dB (at least 80) at fast_passives_slow
   row int1_settle, met on the schematic: 626.84 ns (at most 1500) at fast_passives_slow
   row pm_int1, met on the schematic: 80.19 deg (at least 55) at fast_passives_slow
   row pm_int2, met on the schematic: 79.86 deg (at least 55) at fast_passives_slow
   row pm_boost_n1, met on the schematic: 53.64 deg (at least 45) at fast_passives_slow
   row pm_boost_n2, met on the schematic: 53.02 deg (at least 45) at fast_passives_slow
   row pm_boost_p1, met on the schematic: 53.6 deg (at least 45) at fast_passives_slow
   row pm_boost_p2, met on the schematic: 51.38 deg (at least 45) at fast_passives_slow
   row pm_cmfb1, met on the schematic: 86.41 deg (at least 45) at fast_passives_slow
   row pm_cmfb2, met on the schematic: 80.1 deg (at least 45) at fast_passives_slow
   row startup, not measured: 1 of 1 runs gave no value: at fast_passives_slow, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.00859e-05, timestep = 1.25e-20: trouble with node "vdd", run simulation(s) aborted and 1 more; see build/crossings/fast_passives_slow/spec/startup/fast_passives_slow/run.log
   row vg1_after_reset, not measured: 1 of 1 runs gave no value: at fast_passives_slow, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.00859e-05, timestep = 1.25e-20: trouble with node "vdd", run simulation(s) aborted and 1 more; see build/crossings/fast_passives_slow/spec/startup/fast_passives_slow/run.log
   row vg2_after_reset, not measured: 1 of 1 runs gave no value: at fast_passives_slow, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.00859e-05, timestep = 1.25e-20: trouble with node "vdd", run simulation(s) aborted and 1 more; see build/crossings/fast_passives_slow/spec/startup/fast_passives_slow/run.log
   row clkgen_gap, met on the schematic: 3.472 ns (at least 2) at fast_passives_slow
   row clkgen_select_gap, met on the schematic: 3.54 ns (at least 2) at fast_passives_slow
   row clkgen_lead, met on the schematic: 1.286 ns (at least 0.5) at fast_passives_slow
   row clkgen_dac_overlap, met on the schematic: 0.0053443 V (at most 0.1) at fast_passives_slow
   row clkgen_rstc, met on the schematic: 3.771 ns (at least 1) at fast_passives_slow
   row clkgen_logic, met on the schematic: 0 (at most 0) at fast_passives_slow
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/fast_passives_slow/spec
