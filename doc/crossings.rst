Crossings
=========

Each block's shortest bench runs once at the crossings of process, supply, temperature and passives that the specification's ranges allow, from crossings/crossings.toml, which CI does not run. Made by ``make crossings`` (tools/sweep.py). Every case below gives its command and the lines that ``signoff sim`` printed, failures too. The record was made on revision f244772, whose cells, layout, benches and crossings are those of 827060a. Whether that tree held uncommitted changes was not recorded.

slow_cold
---------

``signoff sim crossings/crossings.toml ota1_gain stb int1_settle startup clkgen --corner slow_cold -j 1 --out /work/main/build/crossings/slow_cold`` (exit 0)

::

   ota1_gain slow_cold: vo=-0.30312..0.29677, vi=0.0007111..0.00073233, vi_prev=0.00071111..0.00073233, vc=0.54693..0.54986, gain_min_db=88.944, input_drift_max=0.00036724
   int1_settle slow_cold: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1031e-05, start_s1_v=0.26852, start_p=0.66979, start_n=0.40128, final_s1_v=0.1184, early_s1=0.1184, last_out=4.2174e-05, start_out_v=0.66979, step_v=-0.15012, drift_uv=-0.2, settle_ns=1143.9
   stb slow_cold: fc_int1_p1_mhz=1.65, pm_int1_p1_deg=85.85, fc_int1_p2_mhz=1.335, pm_int1_p2_deg=86.76, pm_int1_deg=85.85, fc_int2_p1_mhz=7.708, pm_int2_p1_deg=85.43, fc_int2_p2_mhz=1.952, pm_int2_p2_deg=88.42, pm_int2_deg=85.43, fc_boost_n1_p1_mhz=9.945, pm_boost_n1_p1_deg=54.97, fc_boost_n1_p2_mhz=9.927, pm_boost_n1_p2_deg=55.13, pm_boost_n1_deg=54.97, fc_boost_n2_p1_mhz=9.993, pm_boost_n2_p1_deg=54.03, fc_boost_n2_p2_mhz=9.974, pm_boost_n2_p2_deg=54.18, pm_boost_n2_deg=54.03, fc_boost_p1_p1_mhz=22.85, pm_boost_p1_p1_deg=52.76, fc_boost_p1_p2_mhz=22.89, pm_boost_p1_p2_deg=52.68, pm_boost_p1_deg=52.68, fc_boost_p2_p1_mhz=21.44, pm_boost_p2_p1_deg=50.06, fc_boost_p2_p2_mhz=21.47, pm_boost_p2_p2_deg=49.97, pm_boost_p2_deg=49.97 and 14 more
   startup slow_cold: bias_us=13.48, settle_bias_us=11.52, settle_int1_us=13.48, settle_int2_us=12.11, settle_trimdac_us=12.89, settle_logic_us=11.91, settle_line_ota1_us=11.72, settle_line_ota2_us=11.72, settle_line_trim_us=11.72, vg1_reset_v=0.3, vg1_v=0.2992, vg2_reset_v=0.3, vg2_v=0.2986
   clkgen slow_cold: t_p1=1.1548e-07..1.7685e-05, t_p1b=1.1604e-07..1.7685e-05, t_p2=1.0668e-07..1.7693e-05, t_p2b=1.0704e-07..1.7694e-05, t_p1e=1.0707e-07..1.7681e-05, t_p2e=1.0345e-07..1.7685e-05, t_p1i=1.1647e-07..1.7685e-05, t_p1ib=1.1672e-07..1.7685e-05, t_dp=1.3788e-05..2.16e-05, t_dpb=1.3787e-05..2.16e-05, t_dn=1.0727e-07..1.7694e-05, t_dnb=1.0748e-07..1.7694e-05, t_dps=1.3788e-05..1.9648e-05, t_dpsb=1.3788e-05..1.9647e-05, t_dns=1.0769e-07..1.7694e-05, t_dnsb=1.0751e-07..1.7694e-05, rstc_at_release=1.08, p1_fall=5.9658e-06, p1_rise=7.928e-06, rstc_fall=5.975e-06, gap_ns=8.027, select_gap_ns=8.32, lead_ns=3.22, dac_overlap_v=0.0035045, rstc_margin_ns=9.2, logic_errors=0, latency_ns=16.74
   row ota1_gain, met on the schematic: 88.9437 dB (at least 80) at slow_cold
   row int1_settle, met on the schematic: 1143.86 ns (at most 1500) at slow_cold
   row pm_int1, met on the schematic: 85.85 deg (at least 55) at slow_cold
   row pm_int2, met on the schematic: 85.43 deg (at least 55) at slow_cold
   row pm_boost_n1, met on the schematic: 54.97 deg (at least 45) at slow_cold
   row pm_boost_n2, met on the schematic: 54.03 deg (at least 45) at slow_cold
   row pm_boost_p1, met on the schematic: 52.68 deg (at least 45) at slow_cold
   row pm_boost_p2, met on the schematic: 49.97 deg (at least 45) at slow_cold
   row pm_cmfb1, met on the schematic: 85.87 deg (at least 45) at slow_cold
   row pm_cmfb2, met on the schematic: 76.89 deg (at least 45) at slow_cold
   row startup, met on the schematic: 13.48 us (at most 50) at slow_cold
   row vg1_after_reset, met on the schematic: 0.2992 V (at least 0.25, at most 0.35) at slow_cold
   row vg2_after_reset, met on the schematic: 0.2986 V (at least 0.25, at most 0.35) at slow_cold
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

   ota1_gain fast_hot_low: vo=-0.3031..0.29666, vi=0.000923..0.00095764, vi_prev=0.00092301..0.00095764, vc=0.52826..0.53176, gain_min_db=84.327, input_drift_max=0.00038668
   int1_settle fast_hot_low: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1024e-05, start_s1_v=0.2683, start_p=0.65291, start_n=0.3846, final_s1_v=0.11805, early_s1=0.11805, last_out=4.1793e-05, start_out_v=0.65291, step_v=-0.15025, drift_uv=-1.6, settle_ns=768.64
   stb fast_hot_low: fc_int1_p1_mhz=2.13, pm_int1_p1_deg=83.87, fc_int1_p2_mhz=1.787, pm_int1_p2_deg=85.19, pm_int1_deg=83.87, fc_int2_p1_mhz=9.143, pm_int2_p1_deg=78.7, fc_int2_p2_mhz=2.717, pm_int2_p2_deg=87.22, pm_int2_deg=78.7, fc_boost_n1_p1_mhz=10.9, pm_boost_n1_p1_deg=54.9, fc_boost_n1_p2_mhz=10.88, pm_boost_n1_p2_deg=55.06, pm_boost_n1_deg=54.9, fc_boost_n2_p1_mhz=10.95, pm_boost_n2_p1_deg=54.04, fc_boost_n2_p2_mhz=10.93, pm_boost_n2_p2_deg=54.2, pm_boost_n2_deg=54.04, fc_boost_p1_p1_mhz=30.33, pm_boost_p1_p1_deg=53.43, fc_boost_p1_p2_mhz=30.41, pm_boost_p1_p2_deg=53.36, pm_boost_p1_deg=53.36, fc_boost_p2_p1_mhz=28.52, pm_boost_p2_p1_deg=50.75, fc_boost_p2_p2_mhz=28.6, pm_boost_p2_p2_deg=50.68, pm_boost_p2_deg=50.68 and 14 more
   startup fast_hot_low: bias_us=11.91, settle_bias_us=7.422, settle_int1_us=8.984, settle_int2_us=7.812, settle_trimdac_us=8.008, settle_logic_us=11.91, settle_line_ota1_us=7.617, settle_line_ota2_us=7.617, settle_line_trim_us=7.617, vg1_reset_v=0.3, vg1_v=0.3002, vg2_reset_v=0.3, vg2_v=0.3094
   clkgen fast_hot_low: t_p1=1.0904e-07..1.7682e-05, t_p1b=1.0928e-07..1.7683e-05, t_p2=1.0456e-07..1.7687e-05, t_p2b=1.0475e-07..1.7687e-05, t_p1e=1.0476e-07..1.7681e-05, t_p2e=1.03e-07..1.7683e-05, t_p1i=1.0953e-07..1.7683e-05, t_p1ib=1.0967e-07..1.7683e-05, t_dp=1.3781e-05..2.1594e-05, t_dpb=1.3781e-05..2.1593e-05, t_dn=1.0487e-07..1.7687e-05, t_dnb=1.05e-07..1.7687e-05, t_dps=1.3781e-05..1.9641e-05, t_dpsb=1.3781e-05..1.9641e-05, t_dns=1.0512e-07..1.7687e-05, t_dnsb=1.0502e-07..1.7687e-05, rstc_at_release=1.08, p1_fall=5.9637e-06, p1_rise=7.9215e-06, rstc_fall=5.9683e-06, gap_ns=4.133, select_gap_ns=4.25, lead_ns=1.556, dac_overlap_v=0.0045506, rstc_margin_ns=4.625, logic_errors=0, latency_ns=9.668
   row ota1_gain, met on the schematic: 84.3268 dB (at least 80) at fast_hot_low
   row int1_settle, met on the schematic: 768.64 ns (at most 1500) at fast_hot_low
   row pm_int1, met on the schematic: 83.87 deg (at least 55) at fast_hot_low
   row pm_int2, met on the schematic: 78.7 deg (at least 55) at fast_hot_low
   row pm_boost_n1, met on the schematic: 54.9 deg (at least 45) at fast_hot_low
   row pm_boost_n2, met on the schematic: 54.04 deg (at least 45) at fast_hot_low
   row pm_boost_p1, met on the schematic: 53.36 deg (at least 45) at fast_hot_low
   row pm_boost_p2, met on the schematic: 50.68 deg (at least 45) at fast_hot_low
   row pm_cmfb1, met on the schematic: 87.59 deg (at least 45) at fast_hot_low
   row pm_cmfb2, met on the schematic: 80.06 deg (at least 45) at fast_hot_low
   row startup, met on the schematic: 11.91 us (at most 50) at fast_hot_low
   row vg1_after_reset, met on the schematic: 0.3002 V (at least 0.25, at most 0.35) at fast_hot_low
   row vg2_after_reset, met on the schematic: 0.3094 V (at least 0.25, at most 0.35) at fast_hot_low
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

   ota1_gain fast_cold_high: vo=-0.30227..0.29757, vi=0.00073231..0.00075333, vi_prev=0.00073231..0.00075333, vc=0.5383..0.54173, gain_min_db=89.032, input_drift_max=0.00037237
   int1_settle fast_cold_high: supply=1.32, clock_fall=4.1018e-05, phase2_start=4.1022e-05, start_s1_v=0.26869, start_p=0.67167, start_n=0.40298, final_s1_v=0.11848, early_s1=0.11848, last_out=4.1796e-05, start_out_v=0.67167, step_v=-0.15021, drift_uv=-1.5, settle_ns=773.62
   stb fast_cold_high: fc_int1_p1_mhz=2.221, pm_int1_p1_deg=83.82, fc_int1_p2_mhz=1.864, pm_int1_p2_deg=85, pm_int1_deg=83.82, fc_int2_p1_mhz=9.496, pm_int2_p1_deg=78.71, fc_int2_p2_mhz=2.825, pm_int2_p2_deg=86.96, pm_int2_deg=78.71, fc_boost_n1_p1_mhz=11.66, pm_boost_n1_p1_deg=54.43, fc_boost_n1_p2_mhz=11.65, pm_boost_n1_p2_deg=54.56, pm_boost_n1_deg=54.43, fc_boost_n2_p1_mhz=11.72, pm_boost_n2_p1_deg=53.52, fc_boost_n2_p2_mhz=11.71, pm_boost_n2_p2_deg=53.66, pm_boost_n2_deg=53.52, fc_boost_p1_p1_mhz=31.08, pm_boost_p1_p1_deg=51.79, fc_boost_p1_p2_mhz=31.12, pm_boost_p1_p2_deg=51.81, pm_boost_p1_deg=51.79, fc_boost_p2_p1_mhz=29.16, pm_boost_p2_p1_deg=49.25, fc_boost_p2_p2_mhz=29.21, pm_boost_p2_p2_deg=49.28, pm_boost_p2_deg=49.25 and 14 more
   startup fast_cold_high: bias_us=11.91, settle_bias_us=7.617, settle_int1_us=11.33, settle_int2_us=8.203, settle_trimdac_us=8.789, settle_logic_us=11.91, settle_line_ota1_us=7.812, settle_line_ota2_us=7.812, settle_line_trim_us=7.812, vg1_reset_v=0.3, vg1_v=0.2996, vg2_reset_v=0.3, vg2_v=0.301
   clkgen fast_cold_high: t_p1=1.0686e-07..1.7682e-05, t_p1b=1.0699e-07..1.7682e-05, t_p2=1.0393e-07..1.7685e-05, t_p2b=1.0405e-07..1.7685e-05, t_p1e=1.0406e-07..1.7681e-05, t_p2e=1.0285e-07..1.7682e-05, t_p1i=1.0713e-07..1.7682e-05, t_p1ib=1.0721e-07..1.7682e-05, t_dp=1.3779e-05..2.1591e-05, t_dpb=1.3779e-05..2.1591e-05, t_dn=1.0413e-07..1.7685e-05, t_dnb=1.0422e-07..1.7685e-05, t_dps=1.3779e-05..1.9638e-05, t_dpsb=1.3779e-05..1.9638e-05, t_dns=1.043e-07..1.7685e-05, t_dnsb=1.0424e-07..1.7685e-05, rstc_at_release=1.32, p1_fall=5.9631e-06, p1_rise=7.9194e-06, rstc_fall=5.9662e-06, gap_ns=2.739, select_gap_ns=2.8, lead_ns=1.06, dac_overlap_v=0.0064323, rstc_margin_ns=3.038, logic_errors=0, latency_ns=7.22
   row ota1_gain, met on the schematic: 89.0316 dB (at least 80) at fast_cold_high
   row int1_settle, met on the schematic: 773.62 ns (at most 1500) at fast_cold_high
   row pm_int1, met on the schematic: 83.82 deg (at least 55) at fast_cold_high
   row pm_int2, met on the schematic: 78.71 deg (at least 55) at fast_cold_high
   row pm_boost_n1, met on the schematic: 54.43 deg (at least 45) at fast_cold_high
   row pm_boost_n2, met on the schematic: 53.52 deg (at least 45) at fast_cold_high
   row pm_boost_p1, met on the schematic: 51.79 deg (at least 45) at fast_cold_high
   row pm_boost_p2, met on the schematic: 49.25 deg (at least 45) at fast_cold_high
   row pm_cmfb1, met on the schematic: 87.3 deg (at least 45) at fast_cold_high
   row pm_cmfb2, met on the schematic: 79.32 deg (at least 45) at fast_cold_high
   row startup, met on the schematic: 11.91 us (at most 50) at fast_cold_high
   row vg1_after_reset, met on the schematic: 0.2996 V (at least 0.25, at most 0.35) at fast_cold_high
   row vg2_after_reset, met on the schematic: 0.301 V (at least 0.25, at most 0.35) at fast_cold_high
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

   ota1_gain slow_passives_fast: vo=-0.30293..0.29695, vi=0.0007385..0.00076075, vi_prev=0.0007385..0.00076074, vc=0.54614..0.54971, gain_min_db=88.532, input_drift_max=0.00061996
   int1_settle slow_passives_fast: supply=1.08, clock_fall=4.1018e-05, phase2_start=4.1029e-05, start_s1_v=0.26861, start_p=0.66427, start_n=0.39567, final_s1_v=0.11839, early_s1=0.11839, last_out=4.1842e-05, start_out_v=0.66427, step_v=-0.15022, drift_uv=-0.2, settle_ns=813.61
   stb slow_passives_fast: fc_int1_p1_mhz=2.148, pm_int1_p1_deg=84.59, fc_int1_p2_mhz=1.789, pm_int1_p2_deg=86, pm_int1_deg=84.59, fc_int2_p1_mhz=9.75, pm_int2_p1_deg=83.56, fc_int2_p2_mhz=2.688, pm_int2_p2_deg=87.99, pm_int2_deg=83.56, fc_boost_n1_p1_mhz=11.47, pm_boost_n1_p1_deg=53.99, fc_boost_n1_p2_mhz=11.45, pm_boost_n1_p2_deg=54.12, pm_boost_n1_deg=53.99, fc_boost_n2_p1_mhz=11.52, pm_boost_n2_p1_deg=53.04, fc_boost_n2_p2_mhz=11.49, pm_boost_n2_p2_deg=53.18, pm_boost_n2_deg=53.04, fc_boost_p1_p1_mhz=27.09, pm_boost_p1_p1_deg=52.41, fc_boost_p1_p2_mhz=27.14, pm_boost_p1_p2_deg=52.3, pm_boost_p1_deg=52.3, fc_boost_p2_p1_mhz=25.44, pm_boost_p2_p1_deg=49.66, fc_boost_p2_p2_mhz=25.49, pm_boost_p2_p2_deg=49.54, pm_boost_p2_deg=49.54 and 14 more
   startup slow_passives_fast: bias_us=13.87, settle_bias_us=11.52, settle_int1_us=13.87, settle_int2_us=12.11, settle_trimdac_us=12.7, settle_logic_us=11.91, settle_line_ota1_us=11.72, settle_line_ota2_us=11.72, settle_line_trim_us=11.72, vg1_reset_v=0.3, vg1_v=0.2994, vg2_reset_v=0.3, vg2_v=0.2984
   clkgen slow_passives_fast: t_p1=1.1366e-07..1.7684e-05, t_p1b=1.1417e-07..1.7684e-05, t_p2=1.062e-07..1.7691e-05, t_p2b=1.0654e-07..1.7692e-05, t_p1e=1.0658e-07..1.7681e-05, t_p2e=1.0345e-07..1.7684e-05, t_p1i=1.1459e-07..1.7685e-05, t_p1ib=1.1484e-07..1.7685e-05, t_dp=1.3786e-05..2.1598e-05, t_dpb=1.3786e-05..2.1598e-05, t_dn=1.0676e-07..1.7692e-05, t_dnb=1.0697e-07..1.7692e-05, t_dps=1.3786e-05..1.9646e-05, t_dpsb=1.3786e-05..1.9646e-05, t_dns=1.0717e-07..1.7692e-05, t_dnsb=1.07e-07..1.7692e-05, rstc_at_release=1.08, p1_fall=5.9653e-06, p1_rise=7.9262e-06, rstc_fall=5.9731e-06, gap_ns=6.763, select_gap_ns=7, lead_ns=2.75, dac_overlap_v=0.0033333, rstc_margin_ns=7.804, logic_errors=0, latency_ns=14.85
   row ota1_gain, met on the schematic: 88.5324 dB (at least 80) at slow_passives_fast
   row int1_settle, met on the schematic: 813.61 ns (at most 1500) at slow_passives_fast
   row pm_int1, met on the schematic: 84.59 deg (at least 55) at slow_passives_fast
   row pm_int2, met on the schematic: 83.56 deg (at least 55) at slow_passives_fast
   row pm_boost_n1, met on the schematic: 53.99 deg (at least 45) at slow_passives_fast
   row pm_boost_n2, met on the schematic: 53.04 deg (at least 45) at slow_passives_fast
   row pm_boost_p1, met on the schematic: 52.3 deg (at least 45) at slow_passives_fast
   row pm_boost_p2, met on the schematic: 49.54 deg (at least 45) at slow_passives_fast
   row pm_cmfb1, met on the schematic: 85.89 deg (at least 45) at slow_passives_fast
   row pm_cmfb2, met on the schematic: 76.27 deg (at least 45) at slow_passives_fast
   row startup, met on the schematic: 13.87 us (at most 50) at slow_passives_fast
   row vg1_after_reset, met on the schematic: 0.2994 V (at least 0.25, at most 0.35) at slow_passives_fast
   row vg2_after_reset, met on the schematic: 0.2984 V (at least 0.25, at most 0.35) at slow_passives_fast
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

   ota1_gain fast_passives_slow: vo=-0.30266..0.29712, vi=0.00089488..0.00092412, vi_prev=0.00089489..0.00092412, vc=0.52959..0.53238, gain_min_db=85.971, input_drift_max=0.00074817
   int1_settle fast_passives_slow: supply=1.32, clock_fall=4.1018e-05, phase2_start=4.1023e-05, start_s1_v=0.26825, start_p=0.66726, start_n=0.39901, final_s1_v=0.11811, early_s1=0.11811, last_out=4.2075e-05, start_out_v=0.66726, step_v=-0.15014, drift_uv=-2.1, settle_ns=1051.3
   stb fast_passives_slow: fc_int1_p1_mhz=1.662, pm_int1_p1_deg=84.9, fc_int1_p2_mhz=1.358, pm_int1_p2_deg=86.03, pm_int1_deg=84.9, fc_int2_p1_mhz=7.354, pm_int2_p1_deg=79.86, fc_int2_p2_mhz=2.006, pm_int2_p2_deg=87.58, pm_int2_deg=79.86, fc_boost_n1_p1_mhz=9.611, pm_boost_n1_p1_deg=55.42, fc_boost_n1_p2_mhz=9.606, pm_boost_n1_p2_deg=55.56, pm_boost_n1_deg=55.42, fc_boost_n2_p1_mhz=9.665, pm_boost_n2_p1_deg=54.56, fc_boost_n2_p2_mhz=9.662, pm_boost_n2_p2_deg=54.7, pm_boost_n2_deg=54.56, fc_boost_p1_p1_mhz=27.95, pm_boost_p1_p1_deg=51.58, fc_boost_p1_p2_mhz=27.98, pm_boost_p1_p2_deg=51.61, pm_boost_p1_deg=51.58, fc_boost_p2_p1_mhz=26.19, pm_boost_p2_p1_deg=49.01, fc_boost_p2_p2_mhz=26.22, pm_boost_p2_p2_deg=49.06, pm_boost_p2_deg=49.01 and 14 more
   startup fast_passives_slow: bias_us=11.91, settle_bias_us=6.445, settle_int1_us=11.72, settle_int2_us=7.031, settle_trimdac_us=7.227, settle_logic_us=11.91, settle_line_ota1_us=6.641, settle_line_ota2_us=6.641, settle_line_trim_us=6.641, vg1_reset_v=0.3, vg1_v=0.2999, vg2_reset_v=0.3, vg2_v=0.3083
   clkgen fast_passives_slow: t_p1=1.0781e-07..1.7682e-05, t_p1b=1.0795e-07..1.7682e-05, t_p2=1.0412e-07..1.7686e-05, t_p2b=1.0424e-07..1.7686e-05, t_p1e=1.0426e-07..1.7681e-05, t_p2e=1.0281e-07..1.7682e-05, t_p1i=1.0809e-07..1.7682e-05, t_p1ib=1.0818e-07..1.7682e-05, t_dp=1.378e-05..2.1592e-05, t_dpb=1.378e-05..2.1592e-05, t_dn=1.0432e-07..1.7686e-05, t_dnb=1.0443e-07..1.7686e-05, t_dps=1.378e-05..1.9639e-05, t_dpsb=1.378e-05..1.9639e-05, t_dns=1.045e-07..1.7686e-05, t_dnsb=1.0444e-07..1.7686e-05, rstc_at_release=1.32, p1_fall=5.9634e-06, p1_rise=7.9203e-06, rstc_fall=5.9671e-06, gap_ns=3.472, select_gap_ns=3.54, lead_ns=1.286, dac_overlap_v=0.0053443, rstc_margin_ns=3.771, logic_errors=0, latency_ns=8.2
   row ota1_gain, met on the schematic: 85.9711 dB (at least 80) at fast_passives_slow
   row int1_settle, met on the schematic: 1051.32 ns (at most 1500) at fast_passives_slow
   row pm_int1, met on the schematic: 84.9 deg (at least 55) at fast_passives_slow
   row pm_int2, met on the schematic: 79.86 deg (at least 55) at fast_passives_slow
   row pm_boost_n1, met on the schematic: 55.42 deg (at least 45) at fast_passives_slow
   row pm_boost_n2, met on the schematic: 54.56 deg (at least 45) at fast_passives_slow
   row pm_boost_p1, met on the schematic: 51.58 deg (at least 45) at fast_passives_slow
   row pm_boost_p2, met on the schematic: 49.01 deg (at least 45) at fast_passives_slow
   row pm_cmfb1, met on the schematic: 87.55 deg (at least 45) at fast_passives_slow
   row pm_cmfb2, met on the schematic: 80.12 deg (at least 45) at fast_passives_slow
   row startup, met on the schematic: 11.91 us (at most 50) at fast_passives_slow
   row vg1_after_reset, met on the schematic: 0.2999 V (at least 0.25, at most 0.35) at fast_passives_slow
   row vg2_after_reset, met on the schematic: 0.3083 V (at least 0.25, at most 0.35) at fast_passives_slow
   row clkgen_gap, met on the schematic: 3.472 ns (at least 2) at fast_passives_slow
   row clkgen_select_gap, met on the schematic: 3.54 ns (at least 2) at fast_passives_slow
   row clkgen_lead, met on the schematic: 1.286 ns (at least 0.5) at fast_passives_slow
   row clkgen_dac_overlap, met on the schematic: 0.0053443 V (at most 0.1) at fast_passives_slow
   row clkgen_rstc, met on the schematic: 3.771 ns (at least 1) at fast_passives_slow
   row clkgen_logic, met on the schematic: 0 (at most 0) at fast_passives_slow
   Not a sign-off. Schematic of bias, trimdac, clkgen, comparator, switch_tg and 2 more; runs in build/crossings/fast_passives_slow/spec
