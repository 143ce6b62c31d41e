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

The ring's capacitor bank takes the band as 15 thermometer segments (seg14 to seg0), decoded in the controller:
segment k is on when the band code is above k, so band 0 has every segment off and band 15 every segment on. The
controller keeps the band code as an output beside the segments, for the loop model of the logic bench.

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

.. include:: results.rst

Tuning curves
-------------

The loaded ring's frequency against vctrl in each of the 16 bands, at the window's ends (solid lines) and the
calibration taps (dashed), with the gain bands 0 and 15 also at two points between the taps (ring bench by hand, tt
25 C wire 1, ``make plots``, on the schematic of commit c96bf83). Band 15 at the window's bottom gives 1.379 GHz and
band 0 at its top 7.745 GHz, the least overlap of adjacent bands is 0.32 of a band's span, and the in-band gain
between the taps is 0.636 to 0.773 of f per volt. The shaded strip is the output range, 2.5 to 5.0 GHz.

.. image:: plots/tuning_tt.png

Lock transient
--------------

The settling run at tt, wire 1 (model bench, ``make lock``): the Verilog-A ring fitted at the point, the XSPICE
divider and the controller through d_cosim around the transistor detector, pump, filter and bias, started 25 ps
behind lock on the calibrated codes (band 2, pump code 30), on commit 477a67e. The phase error stays within 10 ps
from 33 ns and ends at -5.9 ps; vctrl drifts 0.29 mV over the last 25 cycles.

.. image:: plots/lock_tt.png

Lock on transistors
-------------------

The loop bench (``python3 bench/loop.py loop``) runs the whole loop on transistors: bias, ring, phases, mux,
divider, detector, pump and filter, with the controller's RTL through d_cosim in its test overrides and the
modulator held at the peak of N = 20, which asks for jumps of 0 to +3 phases. The band and pump code come from the
controller's band search and calibration on the model bench's block fits, which this bench runs again at its own
point. One probe with vctrl held at the model's lock voltage gives the whole loop's speed there, and one step along
the fitted slope gives the hold voltage of the lock run. The hold opens 1 ns after the reference edge that meets the
end of the divider's first whole period, and the loop then runs free for ten reference cycles before its state is
written. Two runs start from that state with the reference 20 ps late and 20 ps early against the fb edge that ends
the saved period. Each run is judged alone for the divider's count and for the sign of its first correction, and
the model is compared on half the difference of the two runs, in which what they share cancels (the ring's drift
and the jumps). model_gain_err_pct compares the per-cycle loop gain fitted to that half difference (minus the slope
of ln(e_k / e_0)), and model_err_pct the largest error over the ten cycles as a share of the step.

.. list-table::
   :header-rows: 1

   * - Loop bench, by hand on commit 99b3475
     - tt w1
     - tt w2
     - ss w1
     - ss w2
     - ff w1
     - ff w2
   * - band, pump code
     - 2, 30
     - 2, 31
     - 1, 35
     - 1, 35
     - 4, 29
     - 4, 30
   * - hold voltage (V)
     - 0.2674
     - 0.2738
     - 0.3727
     - 0.3784
     - 0.2936
     - 0.2992
   * - held frequency error (ppm)
     - -452
     - -307
     - +217
     - +139
     - +33
     - -221
   * - free cycles, first and last error (ps)
     - 6.0, 20.4
     - 4.5, 9.1
     - 1.2, -5.8
     - 0.7, -7.0
     - 0.4, 0.1
     - 1.5, 4.5
   * - static_offset_ps (last five free cycles)
     - 18.95
     - 8.04
     - -4.43
     - -5.49
     - 0.15
     - 4.02
   * - start errors (ps)
     - 18.9, -21.2
     - 20.3, -19.9
     - 20.4, -19.5
     - 20.1, -19.9
     - 20.4, -19.8
     - 19.5, -20.3
   * - first charges (fC)
     - +0.47, -0.51
     - +0.52, -0.47
     - +0.48, -0.51
     - +0.50, -0.47
     - +0.58, -0.60
     - +0.59, -0.62
   * - count_err, sign_ok
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
   * - loop gain a cycle, transistors and model
     - 0.0970, 0.0877
     - 0.1026, 0.0912
     - 0.0922, 0.0768
     - 0.0910, 0.0758
     - 0.1063, 0.0955
     - 0.1085, 0.0996
   * - model_gain_err_pct
     - 9.60
     - 11.16
     - 16.67
     - 16.72
     - 10.20
     - 8.22
   * - model_err_pct
     - 4.21
     - 4.46
     - 6.16
     - 6.35
     - 6.13
     - 4.51
   * - power (mW)
     - 4.28
     - 4.35
     - 3.43
     - 3.49
     - 5.75
     - 5.83
   * - CPU (s)
     - 2673
     - 2603
     - 2474
     - 2416
     - 2983
     - 2696

The sign-off run of b49bdfa printed the same figures at the six points, with 40.9 to 52.1 CPU minutes a point.
The hold's frequency error sets the free cycles. The probe runs the ring 0.3 to 1.6 % away from the ring bench's
survey at the model's lock voltage, and one step along the fitted slope leaves 33 to 452 ppm, which moves the
phase by up to 1.8 ps a reference cycle once the hold opens. Ten free cycles are about one time constant of a loop
with 3 to 4 MHz of bandwidth, so static_offset_ps is the error that the loop has reached by then, and at tt wire 1
it still moves by 0.8 ps a cycle. It is not the pump's static offset, which the spur bench reads on
the settled pump and filter (-1.72 to +1.62 ps). The model's loop gain is 8 to 17 % under the transistors' at every
point, most at ss. The runs' shared drift (63 to 84 ps early over ten cycles) comes mostly from the jumps, each of which takes fb
10 ps a phase earlier while the ring stays near 5.0 GHz, and it cancels in the half difference.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an
estimate from simulated sensitivities and device noise (noise bench, ``python3 bench/blocks.py noise``). The bench
finds the band and control voltage of 5.0 GHz on the loaded ring, and the pump code that the controller's
calibration gives on that band. Twenty charge kicks of 0.1 fC, alternating in sign and three cycles apart, on ph0,
and twelve slots of 1 fC on the shared rails, vps and vns at once with orthogonal signs and read six cycles later,
in one transient at 1 ps steps give the impulse sensitivity functions. The ring is then held at sixteen points of
its cycle, each from the transient's own node voltages, for .noise into ph0, vps and vns, and each device is
weighted over the three nodes at once. White noise is taken at the ISF's harmonics up to 4 f0 and flicker fitted
below the white floor. The bias cell reaches the ring through vbn alone, and its noise is referred to vctrl through
the ring current's gain from vbn. The pump's current noise with up and down both on, driven by the detector's own
output stages, is scaled by the reset pulse's share of the reference period.
``loopmodel/noise.py`` integrates each source through the loop model over 10 kHz to 100 MHz. The ring's ten taps are
taken as uncorrelated sources with the same ISF. The flops' edge timing noise, the reference and the divider are not
in the estimate.

.. list-table::
   :header-rows: 1

   * - Point (noise bench, sign-off run of a107e2b)
     - jitter_ps (limit 4.0)
     - ring devices (ps)
     - rails (ps)
     - bias chain (ps)
     - pump (ps)
     - R1 (ps)
     - vps at its bound (ps)
   * - tt -40 C wire 1
     - 2.76
     - 1.23
     - 1.45
     - 1.71
     - 0.78
     - 0.68
     - 4.18
   * - tt -40 C wire 2
     - 2.72
     - 1.13
     - 1.46
     - 1.69
     - 0.80
     - 0.67
     - 3.84
   * - tt 125 C wire 1
     - 3.33
     - 2.11
     - 1.40
     - 1.74
     - 1.00
     - 0.79
     - 5.46
   * - tt 125 C wire 2
     - 3.27
     - 2.02
     - 1.41
     - 1.72
     - 1.02
     - 0.79
     - 5.79
   * - ss -40 C wire 1
     - 3.05
     - 1.35
     - 1.64
     - 1.82
     - 0.98
     - 0.73
     - 4.10
   * - ss -40 C wire 2
     - 3.06
     - 1.36
     - 1.65
     - 1.81
     - 1.00
     - 0.73
     - 3.60
   * - ss 125 C wire 1
     - 3.59
     - 2.13
     - 1.57
     - 1.89
     - 1.22
     - 0.90
     - 4.35
   * - ss 125 C wire 2
     - 3.55
     - 2.04
     - 1.57
     - 1.89
     - 1.26
     - 0.90
     - 4.11
   * - ff -40 C wire 1
     - 2.46
     - 0.93
     - 1.27
     - 1.67
     - 0.65
     - 0.61
     - 3.93
   * - ff -40 C wire 2
     - 2.43
     - 0.93
     - 1.27
     - 1.63
     - 0.66
     - 0.61
     - 3.88
   * - ff 125 C wire 1
     - 2.86
     - 1.84
     - 1.19
     - 1.51
     - 0.80
     - 0.66
     - 8.44
   * - ff 125 C wire 2
     - 2.81
     - 1.80
     - 1.17
     - 1.47
     - 0.82
     - 0.64
     - 8.46

The row runs at both temperature ends at every corner and wire, with the loop calibrated by the controller's rule at
each point, so that ss at -40 C, the point of least bandwidth, is covered. There the estimate is 3.05 and 3.06 ps,
below the worst point, ss 125 C wire 1 (3.59 ps, 0.41 ps inside the row). The source columns are each source alone and
add in power; the last is jitter_ps with vps's ISF at its fitted bound instead of nil (Known limits). The detector's
output stages give under 0.001 ps at every point. The rails' term is almost all their nmos source (1.17 to 1.65 ps),
and the largest bias term is the vbn diode, 0.92 to 1.25 ps. At tt 25 C wire 1 (noise bench by hand on commit a107e2b)
the next bias terms are the fixed share's filter resistor (0.67 ps), its source resistor (0.52 ps) and device (0.49
ps) and the vsub mirror's diode and output device (0.45 ps each), and the ring draws 0.67 mW with an implied figure of
merit of -160.4 dBc/Hz. The figure of merit (ring_fom_dbc) is -156.7 to -161.1 dBc/Hz at the twelve points above. The
bias chain's phase noise at 1 MHz runs from 1.4 dB under the ring's own to 6.0 dB over it, so the plan's aim of a
chain under a third of the ring's is not met. Before the ring and bias were scaled for noise the same bench gave 19.8
ps at tt 25 C wire 1, 19.6 ps of it from the bias chain (by hand), and before the fixed share was low-passed 5.20 ps
at tt 25 C wire 1 and 10.21 ps at ss 125 C wire 1 (sign-off run of c94d4b3).

The ring's share rests on the kick run, whose later kicks do not repeat well between runs (design notes, Phase
noise), so it is uncertain by about 5 dB. The bench prints the figure of merit that its estimate implies
(``ring_fom_dbc``).

Phase noise by source at tt 25 C wire 1 (noise bench by hand on commit a107e2b, as ``make plots`` runs it), an
estimate:

.. image:: plots/phase_noise_tt.png

Phase steps
-----------

The steps bench (``python3 bench/blocks.py steps``) runs the bias cell, the ring, the twenty interpolators and the
mux's input load at the band and control voltage of 5.0 GHz with 1 ps steps. A seed-free run sets the reference
state, and each of 20 seeds of delvtrand at 15 mV a finger (15 mV / sqrt(m) on an instance of m fingers, on every
transistor) starts from it, retuned to 5.0 GHz. The twenty rising steps are measured in index order, signed, and
step_err_ps is the largest absolute difference of a step from 10 ps over steps and seeds. It is printed only when every seed gives all twenty
steps.

The ring's five stages share one pair of rails (ring_rails), so a device's offset in a rail source, the rails'
amplifier or the bias cell moves the ring's frequency, which the bench retunes, and not one stage's delay. Steps
bench by hand at its six points (tt on commit 9f15ac4, ss and ff on a36340a), every seed giving its twenty steps:

=========  ===========  ================  ===============  ===========
Point      step_err_ps  systematic (ps)   even_odd (ps)    CPU (min)
=========  ===========  ================  ===============  ===========
tt wire 1  2.015        0.210             0.210            13.9
tt wire 2  1.999        0.202             0.202            14.5
ss wire 1  2.105        0.099             0.093            15.2
ss wire 2  2.163        0.043             0.042            17.4
ff wire 1  2.252        0.206             0.202            13.5
ff wire 2  2.251        0.196             0.196            12.9
=========  ===========  ================  ===============  ===========

The random spread of a step over the seeds is 0.65 to 0.67 ps. The even outputs come from interp_even, weighted to
its own tap, whose delay matches the odd interpolator's at the taps' own edge rate: taps 30 % sharper give 0.39 ps
and 40 % slower 0.003 ps at tt (``make steps-edges``). The one-device table at tt (``make steps-sensitivity``)
gives at most 0.03 ps for a bias device and 0.11 to 0.16 ps for the rails amplifier's devices and its reference
(design notes).

Phase multiplexer
-----------------

The multiplexer passes one of the twenty phases to clk_div. The controller's 5-bit pointer is predecoded into five
high and four low lines, with codes 20 to 31 folded into the lines of phase 0, and each select slice decodes its own
pair. A register bit in each slice takes its decode on the clk_div rise that follows the divider's load strobe, and
each slice's enable latch passes that bit only while its own phase is low, so clk_div switches while the old and the
new phase are both low. Phase j sits in group j mod 5 of the output tree, so every jump of -1 to +3 changes group.
rst presets phase 0 and clears the others. The multiplexer is a SPICE level of twenty identical slices, one control
cell and the output tree.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Devices
     - Holds
   * - mux_slice (twenty)
     - 35
     - decode gate, register bit, enable latch, gate on the phase
   * - mux_control
     - 100
     - pointer buffers, predecoder, load latch, strobe
   * - mux_tree
     - 132
     - five group gates of four phases, output gate and driver

The mux bench (``python3 bench/blocks.py mux``) drives the multiplexer and the divider with twenty phases through
plain-device inverters from a supply ramped up under reset. Each jump size runs once in one chain from phase 0 at
5.0 and 2.5 GHz, and the decoder case (8 to 7 and 7 to 8) at N = 12, with the pointer 1.0 ns after fb. A jump is bad
when its fb period is more than 2 ps from (N - y/20) T or holds a lost, extra or runt edge. A netlist check that a
rotation by one phase maps the multiplexer onto itself lets those jumps stand for every phase. Every source in the
bench is smooth, so a run has no breakpoint after the supply ramp, and the step limit is a whole fraction of the
phase spacing T/20 (3.33 ps at 5.0 GHz, 5 ps at 2.5 GHz), so that every phase edge meets the time grid at the same
point. A run whose time step collapses is run again with gear integration and then at 3.33 ps.

.. list-table::
   :header-rows: 1

   * - Figure (+3 jump at 5.0 GHz)
     - tt wire 1
     - worst point
     - run
   * - old phase rising to the register's output
     - 52.8 ps
     - 86.3 ps (ss wire 2)
     - mux bench, commit 9a2d8d7
   * - old phase rising to the new enable
     - 76.4 ps
     - 109.3 ps (ss wire 2)
     - mux bench, commit 9a2d8d7
   * - new enable to the new phase's rising edge
     - 93.7 ps
     - 60.8 ps (ss wire 2)
     - mux bench, commit 9a2d8d7
   * - bad jumps of 12
     - 0
     - 0 at all six points
     - mux bench, commits 9a2d8d7 and 4413bc0

The full chain (``make mux-full``) runs every jump from every phase at both rates, with the pointer's arrival swept
from 0.05 to 1.0 ns after fb, and the decoder case, in 21 decks that start from reset and run four at a time. It has
run at tt wire 1 and ss wire 2.

.. list-table::
   :header-rows: 1

   * - Full chain
     - tt wire 1
     - ss wire 2
   * - bad jumps at 5.0 GHz, each size -1 to +3
     - 0 of 100 (0, 0, 0, 0, 0)
     - 0 of 100 (0, 0, 0, 0, 0)
   * - bad jumps at 2.5 GHz, each size -1 to +3
     - 0 of 100 (0, 0, 0, 0, 0)
     - 0 of 100 (0, 0, 0, 0, 0)
   * - bad jumps in the decoder case (N = 12, 8 to 7 twice, 7 to 8)
     - 0 of 3
     - 0 of 3
   * - worst fb period error
     - 0.024 ps
     - 0.015 ps
   * - CPU time, wall time
     - 9,326 s, 2,426 s
     - 7,461 s, 1,934 s
   * - run
     - mux_full, tt wire 1, commit 7a4f363
     - mux_full, ss wire 2, commit 2c2ccde

Charge pump
-----------

The pump bench (``python3 bench/blocks.py pump``) drives the pump, the bias cell and the filter through the
detector's kit-flop outputs, with ref and fb from plain-device inverters. Single edges into the detector hold UP
alone and then DN alone while a bench source steps vctrl and the zero node together over the control window (0.18 V
to VDD - 0.19 V), in one run at code 14 and one at code 56. It reads the held currents, their up/down mismatch and the
dummy against vctrl at the window's ends. fb then walks from 20 ps early to 20 ps late in 10 ps steps at code 32,
which gives the reset pulse, the edge skews, the dead zone and the sign of the charge. Last, each force gate pulls
vctrl and the zero node from the far end of the window on the free filter. Each figure below is held to a project
row at every corner with wire loads of 1 and 2, at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Pump bench, by hand on commit ff6dfb1
     - Limit
     - tt w1
     - tt w2
     - ss w1
     - ss w2
     - ff w1
     - ff w2
   * - unit (uA)
     - -
     - 0.780
     - 0.776
     - 0.626
     - 0.625
     - 0.979
     - 0.978
   * - dummy tracking (mV)
     - at most 10
     - 3.26
     - 3.26
     - 5.38
     - 5.38
     - 2.12
     - 2.12
   * - up/down mismatch (%)
     - at most 3
     - 0.68
     - 0.68
     - 1.51
     - 1.51
     - 0.62
     - 0.76
   * - switch turn-on (ps)
     - -
     - 50.9
     - 56.5
     - 60.1
     - 66.5
     - 40.7
     - 44.9
   * - reset pulse, least (ps)
     - at least 60
     - 87.2
     - 92.0
     - 120.2
     - 127.4
     - 65.3
     - 68.7
   * - reset pulse, most (ps)
     - at most 100
     - 92.0
     - 96.8
     - 126.9
     - 134.0
     - 68.4
     - 71.8
   * - reset less turn-on (ps)
     - at least 0
     - 36.2
     - 35.5
     - 60.1
     - 60.9
     - 24.6
     - 23.8
   * - up/down skew (ps)
     - at most 2
     - 1.64
     - 1.51
     - 2.08
     - 1.85
     - 1.41
     - 1.32
   * - complement skew (ps)
     - at most 2
     - 2.27
     - 2.62
     - 3.43
     - 4.02
     - 1.58
     - 1.81
   * - least charge step (fC)
     - above 0
     - 0.258
     - 0.255
     - 0.211
     - 0.209
     - 0.323
     - 0.319
   * - sign
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - forced level settling (ns)
     - at most 100
     - 20.9
     - 21.0
     - 38.4
     - 38.4
     - 14.6
     - 14.6
   * - CPU (s)
     - -
     - 258
     - 214
     - 198
     - 265
     - 150
     - 188

The forced levels run as a bench of their own (``python3 bench/blocks.py pump_force``), so that a failed forced-level
run leaves the pump's other rows standing. Each forced-level run holds its time step to 2 ps for the first nanosecond
after its force edge, where the force bias starts, because a longer step there collapsed the run (design notes). The
forced-level row is from pump_force by hand with those steps at all six points, which took 40 to 72 CPU seconds a
point (64 s at tt wire 1 and 40 s at ff wire 1). The other rows are from the pump bench by hand before the split
(commit ff6dfb1), and its CPU column includes the forced levels as they ran then.

Reference spur
--------------

The spur bench (``python3 bench/blocks.py spur``) runs the detector, pump, filter and bias cell at the lock point of
5.0 GHz with the calibrated pump code. ref and fb come through plain-device drivers, fb at the offset where the pump's
net charge over a cycle is zero with leakage included, and the filter is left free for six reference cycles. The
spur is the narrow-band FM sideband of vctrl's 250 MHz component with the loaded ring's gain measured at the same
point. Spread is off.

.. list-table::
   :header-rows: 1

   * - Spur bench, sign-off run of a107e2b (dBc)
     - tt w1
     - tt w2
     - ss w1
     - ss w2
     - ff w1
     - ff w2
   * - -40 C
     - -93.5
     - -95.6
     - -95.6
     - -97.8
     - -88.1
     - -89.5
   * - 125 C
     - -92.7
     - -94.9
     - -113.8
     - -109.5
     - -94.2
     - -101.5

The static offset is -1.07 to +1.46 ps. The bench checks that the free filter takes under 0.1 ps of pump current a
cycle at the offset it reads the ripple at; in the sign-off run of a107e2b all twelve points pass at the first free
run (0.055 ps at most).

The ripple comes from the charge that moves through the switches and the reset pulse around each reference edge,
about 0.4 fC in and back out within 80 ps, not from the static offset (under 2 ps) or the leakage (about -120 dBc by
itself). A by-hand estimate had put the spur at about -85 dBc from a 4 to 8 ps static offset. In the sign-off run of
a107e2b the ripple is smallest at ss 125 C, a 250 MHz amplitude of 0.28 and 0.46 uV against 1.3 to 4.9 uV at the other
points; no run has yet traced what makes that point quiet.

Controller layout
-----------------

The controller (spreadclock_ctrl) is placed and routed by the stock OpenROAD flow on asap7 low-threshold cells
(``flow/``, flow bench). It has 3,660 cells besides fill and taps, 516 of them flip-flops, with 486 um\ :sup:`2` of
cells on a 42.14 um square die. The flow repairs timing at the kit's slow and fast corners, and the bench then times
the routed design one corner at a time with its extracted parasitics and 5 % derates on cells and nets.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clk_ref
     - 4.0 ns (250 MHz)
   * - clk_fb
     - 1.039 ns: N = 10 less a +3 jump (9.85 ring periods) at the ring's top frequency, 9.48 GHz (div bench, ff -40 C)
   * - clk_fb to ptr
     - at most 1.0 ns
   * - crossings
     - the fb count's Gray code and the spread and settings synchronisers bounded by a clk_fb period, the clk_fb
       reset synchroniser by a reference period, none held for hold

The worst setup slack is 0.101 ns at the slow corner (0.540 ns at the fast one), the worst hold slack 0.022 ns at the
fast corner (0.042 ns at the slow one), and the router leaves no markers (flow bench, commit 2d1c9dc, 10.8 CPU
minutes). The flow's ``make lvs`` fails as installed, so the logic has no LVS. The sign-off run's own figures are in
the results table.

.. image:: plots/ctrl_layout.png

Known limits of this release
----------------------------

Figures below are from the sign-off run of commit 477a67e unless another run is named.

- The ring's gain at lock is 0.576 to 0.887 of f per volt on the shared rails (ring bench by hand on commit 9f15ac4,
  ff 125 C wire 1 and ss -40 C wire 2), over the planned 0.8 at ss at both temperature ends: the slow bands have up
  to 1.2 times band 0's gain there. The calibration's count difference is at least 68.2 (ff 125 C wire 1), and the
  bank's largest step is 0.41 to 0.56 of the narrower tap span of the two bands it joins.
- The least bandwidth after the RTL's calibration on the ring bench's bands is 2.90 MHz at tt -40 C wire 1 and 2.99
  MHz at ss -40 C wire 2 (ring bench by hand on commit 9f15ac4), under 3 MHz after three recorded attempts, and 3.04
  to 4.22 MHz at the other ten points.
- The loop bench's lock run opens its hold at a frequency 33 to 452 ppm off (by hand on commit 99b3475), so its
  static_offset_ps is the error after ten free cycles, not the settled offset: 18.95 ps at tt wire 1, still rising
  0.8 ps a cycle, and -5.49 to 8.04 ps at the other points (Lock on transistors above).
- The model's per-cycle loop gain is 8 to 17 % under the transistors' (model_gain_err_pct 8.22 to 16.72 %, loop
  bench by hand), inside the 20 % row, and the gap is largest at ss. The pump's current in the loop runs 4 to 14 %
  above the block fit's held current, which accounts for the gap at tt and about half of it at ss and ff (design
  notes, Model's loop gain under the transistors').
- The loop bench takes 51.8 to 64.0 CPU minutes a point (sign-off run of a107e2b), against its budget of 20. Its three runs of the whole transistor loop (the lock run with its ten free cycles and the two
  runs of ten cycles) are about 125 ns at 3 ps steps, and looser solver tolerances did not cut the Newton
  iterations (design notes, Loop bench CPU with the free cycles).
- The detector's reset pulse is 92 and 97 ps at tt wire 1 and 2, 127 and 134 ps at ss and 69 and 72 ps at ff (noise bench), above the
  100 ps budget at ss. A shorter reset path of the kit flops and three cuts of a detector of plain devices (72 to
  77 ps at ss 125 C, 40 to 43 ps at ff -40 C) were tried: the first three collapsed the time step of the whole
  transistor loop at ff and -40 C, and the last ran through but took the loop bench's model agreement over its row
  (design notes).
- The pump bench (by hand, wire 1 and 2 at each corner's own temperature) misses its own rows on the detector's
  edges: up/down skew 2.08 ps at ss wire 1 and complement skew 2.27 and 2.62 ps at tt and 3.43 and 4.02 ps at ss (wire 1 and 2) against 2 ps, and a longest reset pulse of 126.9 and 134.0 ps at ss against 100 ps. The
  bench takes 1.8 to 2.2 CPU minutes a point and the forced levels (pump_force) 1.0 to 1.4 (sign-off run of
  a107e2b), against the 1 CPU minute of the pump's budget.
- The settling run ends 5.9, 6.0 and 5.7 ps early at tt, ss and ff wire 1 and 7.7 ps early at ss wire 2 (model
  bench), against the settling run's own 10 ps lock limit: the pump's switches leave about 0.3 fC a cycle at zero
  phase error, and at ss the detector's long reset adds the pump's up/down mismatch.
- The ring bench's 3 ps step reads band 0 at the window's top up to 0.66 % low against a 0.5 ps step (ff -40 C,
  ``make ring-convergence``), and band 15 within 0.41 %.
- The mux bench takes 5.9 to 8.3 CPU minutes a point (sign-off run of a107e2b), against its 6, where it took 9.4
  to 12.4 before its steps were lengthened (sign-off run of e6e475b). The most is at ff wire 1, where the 2.5 GHz
  case runs at 3.33 ps (design notes).
- ``make mux-full`` has run at tt wire 1 (commit 7a4f363) and ss wire 2 (commit 2c2ccde) only.
- Integrated jitter is an estimate from .noise and the impulse sensitivity function. vps's ISF is below what the
  kicks resolve and is weighted as nil; with it at its fitted bound the estimate is 3.60 to 8.46 ps, over the row's
  4 ps at eight of the twelve points and most at ff 125 C (noise bench, sign-off run of a107e2b,
  jitter_vps_bound_ps). The bias chain and rails give 1.88 to 2.46 ps, against 1.5 ps in the budget.
- The noise bench takes 7.4 to 8.4 CPU minutes a point (sign-off run of a107e2b), against its 3.5.
- From power-up the fixed share's filtered gate charges through the start bypass with a time constant of about
  15 ns (start-up bench, ff -40 C wire 1), inside the controller's 512 ns start wait; a shorter wait would start the
  band search on a ring still slowing.
- The interpolators have eight input and three output fingers, short of the step budget's four times the first cut
  (design notes).
- The steps bench takes 17.1 to 23.6 CPU minutes a point (sign-off run of a107e2b), against its 6:
  every seed moves the ring by up to 7 % and is retuned once or twice.
- A single device of the rails' amplifier or its reference moves a step by up to 0.16 ps at tt, over the 0.1 ps of
  the plan (Phase steps above).
- The band crossings (``make ring-crossings``, ff devices with cscale 1.15 and ss devices with cscale 0.85, wire 1,
  -40 and 125 C) give a least band overlap of 0.304 (ff, 125 C), inside the plain corners' 0.200 to 0.404.
- The logic's OpenROAD flow is not built.
