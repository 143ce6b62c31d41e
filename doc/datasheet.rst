withphase-spreadclock datasheet
===============================

withphase-spreadclock multiplies a 250 MHz reference by N = 10 to 20 into a 2.5 to 5.0 GHz half-rate clock on ASAP7
low-threshold FinFETs at 0.7 V. Down-spread is made in the feedback path by moving the divider's clock among twenty
phases of the ring, so that at lock f_out = (N - m/20) f_ref. Every analog block is transistors. The controller
(register block, sequencer, band search, gain calibration, lock detection, triangular profile, MASH 1-1 modulator
and pointer) is synthesisable SystemVerilog. It searches the band, calibrates the pump current against the ring's gain
and N, closes the loop and turns the spread on once locked.

Figures marked schematic are from the schematic netlists (no layout exists), with junction areas from the kit's models
and ``{0.15f*wire}`` on every local net. Figures marked model are from the loop model (``loopmodel``) fitted to block
simulations at the same point. The bench and the point (corner, temperature, wire) are named with each figure.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C scale
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - 1.00
   * - ss
     - ss
     - 0.665 V
     - 125 C
     - 1.15
   * - ff
     - ff
     - 0.735 V
     - -40 C
     - 0.85

Every row is also run with every local wire load doubled (wire = 2), and the ring rows at -40 C and 125 C at every
corner.

Top-level ports (pll)
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference
   * - fb
     - out
     - divider output, to the PFD and the clk_fb logic
   * - rst, rst_n
     - in
     - asynchronous resets: mux preset to phase 0 and divider to count 0 (rst), clk_fb domain (rst_n)
   * - en
     - in
     - bias cell enable
   * - fast
     - in
     - bypass of the fixed share's 10 kHz gate filter, high through the controller's start wait (bias_fast)
   * - pump_en
     - in
     - charge pump enable
   * - force_lo, force_mid, force_hi
     - in
     - tie vctrl to a reference tap
   * - spread_en
     - in
     - spread on, synchronised to clk_fb
   * - ph0 to ph9
     - out
     - ring taps for the serializer, T/10 apart
   * - clk_div
     - out
     - multiplexer output, the divider's clock
   * - vctrl
     - inout
     - control voltage, for test
   * - vdd, vdd_logic, vss
     - supply
     - analog supply, logic supply, ground

In the transistor benches the ``ctrl`` subcircuit writes its parameters n, band, icp and mcode into the register
block before the first reference edge (band and icp overrides, fixed modulator input, sequencer held in closed
loop), so that a bench can start in lock.

Register map
------------

The register port is on clk_ref (reg_we, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0]). Fields are read and
write unless marked read-only. Reads of unused addresses return 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Bits
     - Name
     - Reset
     - Function
   * - 0x0
     - 0
     - spread_en
     - 0
     - spread on once locked
   * - 0x0
     - 1
     - relock_en
     - 1
     - lost_lock re-runs the sequence
   * - 0x1
     - 4:0
     - n
     - 20
     - divide ratio; a write outside 10 to 20 is ignored, an accepted write restarts the sequence
   * - 0x2
     - 5:0
     - depth
     - 0
     - profile depth D override; 0 selects round(3.1 N)
   * - 0x2
     - 15:8
     - hold
     - 0
     - profile hold H override; 0 selects round(3968 / D)
   * - 0x3
     - 5:0, 15
     - icp_override, enable
     - 32, 0
     - when enabled the pump code is fixed and calibration is skipped
   * - 0x4
     - 3:0, 15
     - band_override, enable
     - 8, 0
     - when enabled the band is fixed and band search and the band step are skipped
   * - 0x5
     - 15:0
     - cal_gain
     - 2530
     - calibration numerator: icp = round(cal_gain / (C_hi - C_lo))
   * - 0x6
     - 3:0
     - lock_windows
     - 8
     - good 64-cycle windows in a row that set lock
   * - 0x6
     - 7:4
     - loss_windows
     - 2
     - bad windows in a row that drop lock; a window more than 4 counts off drops it at once
   * - 0x6
     - 9:8
     - tolerance
     - 1
     - count error allowed in a window
   * - 0x7
     - 5:0
     - fixed_code
     - 0
     - test: modulator input m in 1/32 steps, in place of the profile
   * - 0x7
     - 6
     - fixed_en
     - 0
     - test: use fixed_code while spread is on
   * - 0x7
     - 7
     - loop_hold
     - 0
     - test: bias on, resets released, no force, pump on, band and icp from their overrides
   * - 0x8 (read-only)
     - 0, 1, 2
     - lock, lost_lock, cal_fail
     - 0
     - lost_lock is sticky and any write to 0x8 clears it
   * - 0x8 (read-only)
     - 7:4, 11:8
     - state, band
     - 0, 8
     - state 0 start, 1 release, 2 band search, 3 calibration, 4 wait for lock, 5 locked, 6 failed, 7 test hold
   * - 0x9 (read-only)
     - 5:0
     - icp
     - 32
     - pump code in use
   * - 0xA, 0xB (read-only)
     - 11:0
     - C_lo, C_hi
     - 0
     - last calibration counts at vref_lo and vref_hi

Calibration counts fb over 512 reference cycles with vctrl forced to vref_lo and to vref_hi. The target count (512)
may lie up to an eighth of C_hi - C_lo beyond either count, or the band steps once and the counts repeat. An attempt
fails when the difference is not positive, the code falls outside 14 to 56, the target stays outside after the step,
or lock does not come within 4096 reference cycles. Three failed attempts set cal_fail and hold vctrl at vref_mid
with the pump off.

Results
-------

The figures below are from the sign-off run of commit c94d4b3 on a clean clone (signoff's own benches at every point
of each row, schematic netlists and the model), with the ring, bias chain and interpolators scaled for noise. In that
run the divider bench stopped at ff wire 2 on a collapsed time step; with its retry at half the step it gives a margin
of 1.42 there (sign-off run of commit 330ec95, SIGNOFF OPEN). Rows not built (phase_step, ref_spur, flow) and the rows still open stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Bench, point
     - Status
   * - range_low
     - at most 2.4875 GHz
     - 1.959 GHz
     - ring, ff -40 C wire 1
     - met at 12 points
   * - range_high
     - at least 5.0 GHz
     - 6.098 GHz
     - ring, ss 125 C wire 2
     - met at 12 points
   * - band_overlap
     - at least 0.1 of span
     - 0.119
     - ring, ss 125 C wire 2
     - met at 12 points
   * - cal_reach_low (project)
     - at most 2.475 GHz
     - 2.054 GHz
     - ring, ff -40 C wire 1
     - met at 12 points
   * - cal_reach_high (project)
     - at least 5.05 GHz
     - 6.009 GHz
     - ring, ss 125 C wire 2
     - met at 12 points
   * - ring_gain_low, ring_gain_high (project)
     - 0.55 to 0.8 of f per volt
     - 0.504 to 0.803
     - ring, ff 125 C wire 2 and ss -40 C wire 2
     - open
   * - bandwidth_min_temp, bandwidth_max_temp (project)
     - 3 to 6 MHz
     - 1.10 to 5.25 MHz
     - ring, ss 125 C wire 1 and ff -40 C wire 1
     - open (least), met (greatest)
   * - peaking_temp (project)
     - at most 1.5 dB
     - 1.64 dB
     - ring, ss 125 C wire 1
     - open
   * - cal_code_min_temp, cal_code_max_temp (project)
     - 14 to 56
     - 26 to 40
     - ring, ff -40 C wire 1 and ff 125 C wire 1
     - met at 12 points
   * - jitter
     - at most 4 ps rms
     - 10.2 ps (4.55 at ff, 5.20 at tt)
     - noise, ss wire 1, an estimate
     - open
   * - divider_margin
     - at least 1.0
     - 1.26
     - div, ss wire 2
     - met at six points (ff wire 2 in the run of 330ec95)
   * - startup, startup_tt
     - fb_ok = 1
     - 1
     - startup, six points
     - met
   * - lock_tt, lock
     - locked = 1
     - 1
     - model (settling run), six points
     - met
   * - bandwidth_min, bandwidth_max
     - 3 to 6 MHz
     - 3.04 to 4.71 MHz
     - model, ff wire 2
     - met
   * - peaking
     - at most 1.5 dB
     - 1.15 dB
     - model, ff wire 2
     - met
   * - cal_code_min, cal_code_max (project)
     - 14 to 56
     - 26 to 38
     - model, ff wire 1 and ss wire 1
     - met
   * - spread_n10, spread_n20
     - -5000 to -4700 ppm
     - -4852 and -4818 ppm
     - model, ss wire 2 and tt wire 1
     - met
   * - modulation_n10, modulation_n20
     - 30 to 33 kHz
     - 31.50 kHz
     - model, six points
     - met
   * - profile_shape
     - at most 10 % of depth
     - 0.73 %
     - model, ff wire 1
     - met
   * - lock_window
     - at least 0 mV
     - 32.7 mV
     - model, ss wire 1
     - met
   * - lock_time
     - at most 20 us
     - 12.28 us
     - model, cold start at N = 10 and 20, six points
     - met
   * - logic_bench, logic_reset
     - 0 failures, 0 unknown outputs
     - 0 and 0
     - logic
     - met
   * - lock_count, lock_sign
     - count error 0, right sign
     - 0 and 1
     - loop, six points
     - met
   * - power
     - at most 20 mW
     - 2.80 mW
     - loop, tt wire 2
     - met
   * - model_agreement
     - at most 20 %
     - 14.6 %
     - loop, ff wire 1, without the modulator's jumps
     - met at six points
   * - model_agreement_gain
     - at most 20 %
     - 30.5 %
     - loop, tt wire 1 (5.0 to 23.2 % at the other five points)
     - open
   * - mux_jumps
     - 0 bad jumps
     - 202 counted as bad
     - mux, ss wire 2 (no figure at ff)
     - open
   * - emi_reduction (stretch)
     - at least 12 dB
     - 13.6 dB
     - model, six points
     - printed
   * - c2c_jitter (stretch)
     - at most 5 ps
     - 0.020 ps, no random noise
     - model, ff wire 1
     - printed

Lock transient
--------------

The settling run at tt, wire 1 (model bench, ``make lock``): the Verilog-A ring fitted at the point, the XSPICE
divider and the controller through d_cosim around the transistor detector, pump, filter and bias, started 25 ps
behind lock on the calibrated codes (band 2, pump code 32). The phase error stays within 10 ps from 33 ns and ends at
-5.6 ps; vctrl drifts 0.32 mV over the last 25 cycles.

.. image:: plots/lock_tt.png

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an
estimate from simulated sensitivities and device noise (noise bench, ``python3 bench/blocks.py noise``). The bench
finds the band and control voltage of 5.0 GHz on the loaded ring, and the pump code that the controller's
calibration gives on that band. Twenty charge kicks of 0.1 fC, alternating in sign and three cycles apart, on ph0 in
one transient at 1 ps steps give the impulse sensitivity function. The ring is then held at sixteen points of its
cycle, each from the transient's own node voltages, for .noise of the current into ph0. The bias cell's noise is
referred to vctrl through the ring's supply current, and the pump's current noise with up and down both on, driven by
the detector's own output stages, is scaled by the reset pulse's share of the reference period.
``loopmodel/noise.py`` integrates each source through the loop model over 10 kHz to 100 MHz. The ring's ten taps are
taken as uncorrelated sources with the same ISF. The flops' edge timing noise, the reference and the divider are not
in the estimate.

.. list-table::
   :header-rows: 1

   * - Figure (noise bench, sign-off run)
     - tt wire 1
     - tt wire 2
     - ss wire 1
     - ss wire 2
     - ff wire 1
     - ff wire 2
   * - jitter_ps (limit 4.0)
     - 5.20
     - 5.12
     - 10.21
     - 9.88
     - 4.55
     - 4.57
   * - ring devices (ps)
     - 2.97
     - 2.98
     - 9.42
     - 9.04
     - 3.23
     - 3.24
   * - bias chain (ps)
     - 4.13
     - 4.02
     - 3.68
     - 3.73
     - 3.06
     - 3.08

At tt wire 1 the pump in its reset pulse gives 0.79 ps, R1 0.73 ps and the detector's output stages under 0.001 ps,
and the largest bias terms are the vbn diode (1.87 ps), the fixed-share sink (1.59 ps), the core's sense device
(1.48 ps) and the tap divider through the core's amplifier (1.15 ps). The ring there draws 0.70 mW and the estimate
implies a figure of merit of -156.3 dBc/Hz; at ss wire 2 the ring's share rests on an ISF of rms 0.76 and a figure of
merit of -147.8 dBc/Hz. Before the ring and bias were scaled for noise the same bench gave 19.8 ps at tt wire 1, 19.6 ps
of it from the bias chain (by hand).

The ring's share rests on the kick run, whose later kicks do not repeat well between runs (design notes, Phase
noise), so it is uncertain by about 5 dB. The bench prints the figure of merit that its estimate implies
(``ring_fom_dbc``).

.. image:: plots/phase_noise_tt.png

Known limits of this release
----------------------------

- The ring's gain at lock is 0.504 to 0.803 of f per volt (ring bench in the sign-off run, ff 125 C wire 2 and ss
  -40 C wire 2 at the ends), outside the planned 0.55 to 0.8, because the V-to-I's slope falls about 10 % from -40 to
  125 C while the fixed share follows vdd. The calibration's count difference is 59.8 at ff 125 C, against the 67 the
  gain budget assumes.
- The model's response to the loop bench's start differs from the transistors' by at most 14.6 % of the starting
  error (loop bench in the sign-off run, ff wire 1), but its correction by the tenth cycle differs from theirs by 30.5 %
  at tt wire 1, 23.2 % at ss wire 2 and 21.0 % at ff wire 1 (5.0 to 7.9 % at the other points), where a 20 ps start
  leaves little correction to compare against the anchor's error (see the design notes).
- The loop bench runs its ten transistor cycles without the modulator's jumps, which collapsed the time step at ff.
  Row model_agreement is met without them; with them (by hand, a reference source without breakpoints, tt and ff
  wire 1) the model's agreement read 21.4 and 33.5 % of the starting error.
  It holds vctrl at the lock voltage through power-up and the divider's first edges, so its pump has switched once
  before the measured cycles.
- The detector's reset pulse is 87 to 92 ps at tt (pump check, tt, wire 1) and above the 100 ps budget at ss. A shorter
  reset path (66 to 73 ps at ss) collapsed the time step of the whole transistor loop at ff and -40 C and was taken
  out again.
- The pump check, last run with 4 uA dummy-buffer tails and the shorter reset path that was taken out again, missed at
  every point run: dummy tracking 10.4 to 13.7 mV against the check's own 10 mV and up/down mismatch 3.16 % at ff 125 C
  (limit 3 %). It has not been run on the design as committed.
- The settling run ends 5.6, 5.9 and 3.4 ps early at tt, ss and ff (model bench, wire 1, sign-off run), against the
  settling run's own 10 ps lock limit: the pump's switches leave about 0.3 fC a cycle at zero phase error, and at ss the
  detector's long reset adds the pump's up/down mismatch.
- The ring bench's 3 ps step reads band 0 at the window's top up to 0.66 % low against a 0.5 ps step (ff -40 C,
  ``make ring-convergence``), and band 15 within 0.41 %.
- The mux bench in CI simulates the +3 and -1 jumps from phase 0 at 5.0 GHz only. ``make mux-full`` has not been run.
- Integrated jitter is above the specification's 4 ps: 4.55 to 10.21 ps at the six points (noise bench,
  sign-off run), the worst at ss wire 1, where the ring's own share is 9.4 ps. At tt the bias chain gives 4.1 ps and
  the ring 3.0 ps.
- The ring's gain falls to about a third of the taps' secant between the window's bottom and vref_lo, where
  calibration still lets a band lock, so the loop model on the ring bench's measured bands gives bandwidth and
  peaking outside their limits at some temperature ends: the least bandwidth is 1.10 MHz and the peaking 1.64 dB
  at ss 125 C wire 1 (ring bench, sign-off run).
- The fixed share of the starve current is not low-passed, and the interpolators have eight input and three output
  fingers, short of the step budget's four times the first cut (design notes).
- The steps and spur benches and the logic's OpenROAD flow are not built.
