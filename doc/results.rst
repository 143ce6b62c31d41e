.. written by doc/results.py from doc/results/: edit the generator or its source, not this file

The figures are from the sign-off run of commit a107e2b on a clean clone (SIGNOFF OPEN). Each is the worst over the row's points, with the least and greatest in brackets. The run column names the bench and the point of the worst figure, and the status says whether the schematic or the model was run. Open rows stand in ``signoff/pending`` with their best figure and reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Run, point
     - Status
   * - lock_count_tt
     - at most 0 cycles
     - 0 cycles
     - loop bench, whole transistor loop, tt wire 1
     - met on the schematic, 2 points
   * - lock_count
     - at most 0 cycles
     - 0 cycles
     - loop bench, whole transistor loop, tt wire 1
     - met on the schematic, 6 points
   * - lock_sign_tt
     - at least 1
     - 1
     - loop bench, whole transistor loop, tt wire 1
     - met on the schematic, 2 points
   * - lock_sign
     - at least 1
     - 1
     - loop bench, whole transistor loop, tt wire 1
     - met on the schematic, 6 points
   * - model_agreement
     - at most 20 %
     - 4.7303 % (2.9378 to 4.7303)
     - loop bench, whole transistor loop, ss wire 1
     - met on the schematic, 6 points
   * - model_agreement_gain
     - at most 20 %
     - 13.55 % (6.3652 to 13.55)
     - loop bench, whole transistor loop, ss wire 1
     - met on the schematic, 6 points
   * - power
     - at most 20 mW
     - 3.7394 mW (3.6704 to 3.7394)
     - loop bench, whole transistor loop, tt wire 2
     - met on the schematic, 2 points
   * - flow_route
     - at most 0 markers
     - 0 markers
     - flow bench, routed controller, tt
     - met, 1 point
   * - flow_setup
     - at least 0 ns
     - 0.0836 ns
     - flow bench, routed controller, tt
     - met, 1 point
   * - flow_hold
     - at least 0 ns
     - 0.0208 ns
     - flow bench, routed controller, tt
     - met, 1 point
   * - logic_bench
     - at most 0 checks
     - 0 checks
     - logic bench, RTL in Icarus, tt
     - met, 1 point
   * - logic_reset
     - at most 0 outputs
     - 0 outputs
     - logic bench, RTL in Icarus, tt
     - met, 1 point
   * - lock_tt
     - at least 1
     - 1
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic, 2 points
   * - lock
     - at least 1
     - 1
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic, 6 points
   * - bandwidth_min
     - at least 3 MHz
     - 3.2118 MHz (3.2118 to 3.7408)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - bandwidth_max
     - at most 6 MHz
     - 4.7179 MHz (4.5483 to 4.7179)
     - model bench, loop model fitted at the point, ff wire 1
     - met on the schematic, 6 points
   * - peaking
     - at most 1.5 dB
     - 1.1017 dB (0.61414 to 1.1017)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - spread_n10
     - at least -5000, at most -4700 ppm
     - -4852.2 ppm (-4852.2 to -4851.4)
     - model bench, loop model fitted at the point, ss wire 1
     - met on the schematic, 6 points
   * - spread_n20
     - at least -5000, at most -4700 ppm
     - -4817.3 ppm (-4818.7 to -4817.3)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - modulation_n10
     - at least 30, at most 33 kHz
     - 31.502 kHz
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic, 6 points
   * - modulation_n20
     - at least 30, at most 33 kHz
     - 31.502 kHz
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic, 6 points
   * - profile_shape
     - at most 10 % of depth
     - 0.7325 % of depth (0.70743 to 0.7325)
     - model bench, loop model fitted at the point, ff wire 1
     - met on the schematic, 6 points
   * - lock_window
     - at least 0 mV
     - 82.768 mV (82.768 to 130.02)
     - model bench, loop model fitted at the point, ss wire 1
     - met on the schematic, 6 points
   * - lock_time
     - at most 20 us
     - 12.278 us
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic, 6 points
   * - mux_jumps
     - at most 0 jumps
     - 0 jumps
     - mux bench, tt wire 1
     - met on the schematic, 6 points
   * - jitter
     - at most 4 ps rms
     - 3.5881 ps rms (2.4342 to 3.5881)
     - noise bench, an estimate, ss 125 C wire 1
     - met on the schematic, 12 points
   * - phase_step
     - at most 3 ps
     - 2.2515 ps (1.9985 to 2.2515)
     - steps bench, 20 mismatch seeds, ff wire 1
     - met on the schematic, 6 points
   * - range_low
     - at most 2.4875 GHz
     - 2.2043 GHz (1.1366 to 2.2043)
     - ring bench, ff 125 C wire 1
     - met on the schematic, 12 points
   * - range_high
     - at least 5 GHz
     - 5.5656 GHz (5.5656 to 7.8496)
     - ring bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - band_overlap
     - at least 0.1 of span
     - 0.60627 of span (0.60627 to 0.74051)
     - ring bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - startup
     - at least 1
     - 1
     - startup bench, tt wire 1
     - met on the schematic, 6 points
   * - startup_tt
     - at least 1
     - 1
     - startup bench, tt wire 1
     - met on the schematic, 2 points
   * - divider_margin
     - at least 1 ratio
     - 1.4226 ratio
     - div bench, tt wire 1
     - met on the schematic, 6 points
   * - ref_spur
     - at most -35 dBc
     - -88.122 dBc (-113.85 to -88.122)
     - spur bench, ff -40 C wire 1
     - met on the schematic, 12 points
   * - emi_reduction
     - at least 12 dB
     - 13.568 dB
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic (stretch), 6 points
   * - c2c_jitter
     - at most 5 ps
     - 0.021886 ps (0.010884 to 0.021886)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic (stretch), 6 points
   * - cal_reach_low (project)
     - at most 2.475 GHz
     - 2.3139 GHz (1.1744 to 2.3139)
     - ring bench, ff 125 C wire 1
     - met on the schematic, 12 points
   * - cal_reach_high (project)
     - at least 5.05 GHz
     - 5.429 GHz (5.429 to 7.6038)
     - ring bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - cal_code_min (project)
     - at least 14 code
     - 24 code (24 to 26)
     - model bench, loop model fitted at the point, ff wire 1
     - met on the schematic, 6 points
   * - cal_code_max (project)
     - at most 56 code
     - 34 code (32 to 34)
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic, 6 points
   * - bank_step (project)
     - at most 0.6 of tap span
     - 0.55865 of tap span (0.40671 to 0.55865)
     - ring bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - ring_gain_low (project)
     - at least 0.55 1/V
     - 0.57562 1/V (0.57562 to 0.73402)
     - ring bench, ff 125 C wire 1
     - met on the schematic, 12 points
   * - ring_gain_high (project)
     - at most 0.8 1/V
     - 0.88706 1/V (0.66417 to 0.88706)
     - ring bench, ss -40 C wire 2
     - missed on the schematic, 12 points, open (project row, three attempts)
   * - bandwidth_min_temp (project)
     - at least 3 MHz
     - 2.9017 MHz (2.9017 to 4.2225)
     - ring bench, tt -40 C wire 1
     - missed on the schematic, 12 points, open (project row, three attempts)
   * - bandwidth_max_temp (project)
     - at most 6 MHz
     - 5.0121 MHz (4.5205 to 5.0121)
     - ring bench, ff 125 C wire 2
     - met on the schematic, 12 points
   * - peaking_temp (project)
     - at most 1.5 dB
     - 1.0928 dB (0.64343 to 1.0928)
     - ring bench, ff -40 C wire 2
     - met on the schematic, 12 points
   * - cal_code_min_temp (project)
     - at least 14 code
     - 24 code (24 to 29)
     - ring bench, tt -40 C wire 1
     - met on the schematic, 12 points
   * - cal_code_max_temp (project)
     - at most 56 code
     - 37 code (32 to 37)
     - ring bench, ff 125 C wire 1
     - met on the schematic, 12 points
   * - pump_dummy_track (project)
     - at most 10 mV
     - 5.3847 mV (2.1201 to 5.3847)
     - pump bench, ss wire 1
     - met on the schematic, 6 points
   * - pump_mismatch (project)
     - at most 3 %
     - 1.5082 % (0.61627 to 1.5082)
     - pump bench, ss wire 1
     - met on the schematic, 6 points
   * - pump_reset_min (project)
     - at least 60 ps
     - 65.293 ps (65.293 to 127.38)
     - pump bench, ff wire 1
     - met on the schematic, 6 points
   * - pump_reset_max (project)
     - at most 100 ps
     - 134.01 ps (68.442 to 134.01)
     - pump bench, ss wire 2
     - missed on the schematic, 6 points, open (reset_ps_max 134.0 ps at ss wire 2 against 100 ps (pump bench by hand, and the same in the sign-off run of b49bdfa))
   * - pump_reset_cover (project)
     - at least 0 ps
     - 23.749 ps (23.749 to 60.906)
     - pump bench, ff wire 2
     - met on the schematic, 6 points
   * - pump_updn_skew (project)
     - at most 2 ps
     - 2.0835 ps (1.3195 to 2.0835)
     - pump bench, ss wire 1
     - missed on the schematic, 6 points, open (updn_skew_ps 2.08 ps at ss wire 1 and 1.32 to 2.08 ps over the six points against 2 ps (pump bench by hand, and the same in the sign-off run of b49bdfa))
   * - pump_complement_skew (project)
     - at most 2 ps
     - 4.0217 ps (1.5814 to 4.0217)
     - pump bench, ss wire 2
     - missed on the schematic, 6 points, open (complement_skew_ps 4.02 ps at ss wire 2 and 1.58 to 4.02 ps over the six points against 2 ps (pump bench by hand, and the same in the sign-off run of b49bdfa))
   * - pump_dead_zone (project)
     - at least 1
     - 1
     - pump bench, tt wire 1
     - met on the schematic, 6 points
   * - pump_sign (project)
     - at least 1
     - 1
     - pump bench, tt wire 1
     - met on the schematic, 6 points
   * - pump_force_settle (project)
     - at most 100 ns
     - 38.385 ns (14.585 to 38.385)
     - pump_force bench, ss wire 1
     - met on the schematic, 6 points
