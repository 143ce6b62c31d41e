.. written by doc/results.py from doc/results/: edit the generator or its source, not this file

The figures are from the sign-off run of commit b49bdfa on a clean clone (SIGNOFF OPEN). Each is the worst over the row's points, with the least and greatest in brackets. The run column names the bench and the point of the worst figure, and the status says whether the schematic or the model was run. Open rows stand in ``signoff/pending`` with their best figure and reason.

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
     - 6.3547 % (4.2057 to 6.3547)
     - loop bench, whole transistor loop, ss wire 2
     - met on the schematic, 6 points
   * - model_agreement_gain
     - at most 20 %
     - 16.724 % (8.223 to 16.724)
     - loop bench, whole transistor loop, ss wire 2
     - met on the schematic, 6 points
   * - power
     - at most 20 mW
     - 4.3523 mW (4.2837 to 4.3523)
     - loop bench, whole transistor loop, tt wire 2
     - met on the schematic, 2 points
   * - flow_route
     - at most 0 markers
     - 0 markers
     - flow bench, routed controller, tt
     - met, 1 point
   * - flow_setup
     - at least 0 ns
     - 0.1014 ns
     - flow bench, routed controller, tt
     - met, 1 point
   * - flow_hold
     - at least 0 ns
     - 0.0216 ns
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
     - 3.1365 MHz (3.1365 to 3.8108)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - bandwidth_max
     - at most 6 MHz
     - 4.6374 MHz (4.5574 to 4.6374)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - peaking
     - at most 1.5 dB
     - 1.1234 dB (0.60592 to 1.1234)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - spread_n10
     - at least -5000, at most -4700 ppm
     - -4852.3 ppm (-4852.3 to -4851.4)
     - model bench, loop model fitted at the point, ss wire 2
     - met on the schematic, 6 points
   * - spread_n20
     - at least -5000, at most -4700 ppm
     - -4817.4 ppm (-4819.4 to -4817.4)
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
     - 0.73247 % of depth (0.70648 to 0.73247)
     - model bench, loop model fitted at the point, ff wire 1
     - met on the schematic, 6 points
   * - lock_window
     - at least 0 mV
     - 57.885 mV (57.885 to 102.34)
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
     - 2.8288 ps rms (2.4392 to 2.8288)
     - noise bench, an estimate, ss 125 C wire 2
     - met on the schematic, 12 points
   * - phase_step
     - at most 3 ps
     - no figure
     - steps bench, 20 mismatch seeds
     - not measured
   * - range_low
     - at most 2.4875 GHz
     - 1.935 GHz (0.94715 to 1.935)
     - ring bench, ff -40 C wire 1
     - met on the schematic, 12 points
   * - range_high
     - at least 5 GHz
     - 6.1063 GHz (6.1063 to 9.4816)
     - ring bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - band_overlap
     - at least 0.1 of span
     - 0.20051 of span (0.20051 to 0.40482)
     - ring bench, ss -40 C wire 2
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
     - 1.2649 ratio (1.2649 to 1.4226)
     - div bench, ss wire 2
     - met on the schematic, 6 points
   * - ref_spur
     - at most -35 dBc
     - -88.473 dBc (-116.45 to -88.473)
     - spur bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - emi_reduction
     - at least 12 dB
     - 13.568 dB
     - model bench, loop model fitted at the point, tt wire 1
     - met on the schematic (stretch), 6 points
   * - c2c_jitter
     - at most 5 ps
     - 0.021536 ps (0.010173 to 0.021536)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic (stretch), 6 points
   * - cal_reach_low (project)
     - at most 2.475 GHz
     - 2.0286 GHz (0.98291 to 2.0286)
     - ring bench, ff -40 C wire 1
     - met on the schematic, 12 points
   * - cal_reach_high (project)
     - at least 5.05 GHz
     - 5.9783 GHz (5.9783 to 9.2034)
     - ring bench, ss 125 C wire 2
     - met on the schematic, 12 points
   * - cal_code_min (project)
     - at least 14 code
     - 25 code (25 to 27)
     - model bench, loop model fitted at the point, ff wire 2
     - met on the schematic, 6 points
   * - cal_code_max (project)
     - at most 56 code
     - 36 code (34 to 36)
     - model bench, loop model fitted at the point, ss wire 1
     - met on the schematic, 6 points
   * - ring_gain_low (project)
     - at least 0.55 1/V
     - 0.53667 1/V (0.53667 to 0.68367)
     - ring bench, ff 125 C wire 1
     - missed on the schematic, 12 points
   * - ring_gain_high (project)
     - at most 0.8 1/V
     - 0.82242 1/V (0.64576 to 0.82242)
     - ring bench, ss 125 C wire 1
     - missed on the schematic, 12 points, open (project row, three attempts)
   * - bandwidth_min_temp (project)
     - at least 3 MHz
     - 2.8349 MHz (2.8349 to 4.2084)
     - ring bench, ss -40 C wire 1
     - missed on the schematic, 12 points, open (project row, three attempts)
   * - bandwidth_max_temp (project)
     - at most 6 MHz
     - 5.0061 MHz (4.556 to 5.0061)
     - ring bench, ff 125 C wire 1
     - met on the schematic, 12 points
   * - peaking_temp (project)
     - at most 1.5 dB
     - 1.1313 dB (0.58544 to 1.1313)
     - ring bench, ff -40 C wire 2
     - met on the schematic, 12 points
   * - cal_code_min_temp (project)
     - at least 14 code
     - 26 code (26 to 30)
     - ring bench, tt -40 C wire 1
     - met on the schematic, 12 points
   * - cal_code_max_temp (project)
     - at most 56 code
     - 38 code (33 to 38)
     - ring bench, ff 125 C wire 1
     - met on the schematic, 12 points
   * - pump_dummy_track (project)
     - at most 10 mV
     - 5.3847 mV (2.1201 to 5.3847)
     - pump bench, ss wire 1
     - met on the schematic, 6 points
   * - pump_mismatch (project)
     - at most 3 %
     - 1.5082 % (0.61645 to 1.5082)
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
     - 23.75 ps (23.75 to 60.906)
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
