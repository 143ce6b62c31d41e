# withphase-spreadclock

withphase-spreadclock is the transmit clock generator of a multi-rate serial-link PHY on ASAP7 low-threshold FinFETs
(nmos_lvt, pmos_lvt). It multiplies a 250 MHz reference by N = 10 to 20 into a 2.5 to 5.0 GHz half-rate clock and
applies triangular down-spread by switching among twenty ring phases in the feedback path under a MASH 1-1 modulator.
Moving the divider's clock one phase earlier once in a reference cycle removes T/20 from that divider period, so at
lock f_out = (N - m/20) f_ref, where m is the mean number of steps a reference cycle. Every jump is made by transistors.

```
            +-----+   up/dn   +----+  vctrl  +------+   vbn   +------+ ph[9:0] +--------+ p[19:0] +-----+ clk_div +-----+
  ref ----->| pfd |---------->| cp |----+--->| bias |-------->| ring |-------->| phases |-------->| mux |-------->| div |--+-- fb
     |      +-----+           +----+    |    +------+         +------+   taps  +--------+         +-----+         +-----+  |
     |         ^               ^  ^    [lf]     | iref, vref taps                                   ^ ptr[4:0]   ^ load |
     |         |               |  +-------------+                                                   |            |      |
     |         |               | icp, force, pump_en     seg[14:0]                                  |            |      |
     |         |     +---------+----------------------------+---------------------------------------+---+        |      |
     +---------+---->| spreadclock_ctrl: regs, sequencer, band_search, gain_cal, lock_detect  (clk_ref)    |<-------+------+
               |     |                   profile, mash11, phase_ctl                          (clk_fb)     |
               |     +------------------------------------------------------------------------------------+
               +-- fb
```

## Results

<!-- results table: written by doc/results.py from doc/results/; edit the generator or its source -->

Sign-off run of commit a107e2b on a clean clone (SIGNOFF OPEN); the worst figure over each row's points, with the least and greatest in brackets.

| Row | Limit | Worst figure | Run, point | Status |
|---|---|---|---|---|
| lock_count_tt | at most 0 cycles | 0 cycles | loop bench, whole transistor loop, tt wire 1 | met on the schematic, 2 points |
| lock_count | at most 0 cycles | 0 cycles | loop bench, whole transistor loop, tt wire 1 | met on the schematic, 6 points |
| lock_sign_tt | at least 1 | 1 | loop bench, whole transistor loop, tt wire 1 | met on the schematic, 2 points |
| lock_sign | at least 1 | 1 | loop bench, whole transistor loop, tt wire 1 | met on the schematic, 6 points |
| model_agreement | at most 20 % | 4.7303 % (2.9378 to 4.7303) | loop bench, whole transistor loop, ss wire 1 | met on the schematic, 6 points |
| model_agreement_gain | at most 20 % | 13.55 % (6.3652 to 13.55) | loop bench, whole transistor loop, ss wire 1 | met on the schematic, 6 points |
| power | at most 20 mW | 3.7394 mW (3.6704 to 3.7394) | loop bench, whole transistor loop, tt wire 2 | met on the schematic, 2 points |
| flow_route | at most 0 markers | 0 markers | flow bench, routed controller, tt | met, 1 point |
| flow_setup | at least 0 ns | 0.0836 ns | flow bench, routed controller, tt | met, 1 point |
| flow_hold | at least 0 ns | 0.0208 ns | flow bench, routed controller, tt | met, 1 point |
| logic_bench | at most 0 checks | 0 checks | logic bench, RTL in Icarus, tt | met, 1 point |
| logic_reset | at most 0 outputs | 0 outputs | logic bench, RTL in Icarus, tt | met, 1 point |
| lock_tt | at least 1 | 1 | model bench, loop model fitted at the point, tt wire 1 | met on the schematic, 2 points |
| lock | at least 1 | 1 | model bench, loop model fitted at the point, tt wire 1 | met on the schematic, 6 points |
| bandwidth_min | at least 3 MHz | 3.2118 MHz (3.2118 to 3.7408) | model bench, loop model fitted at the point, ff wire 2 | met on the schematic, 6 points |
| bandwidth_max | at most 6 MHz | 4.7179 MHz (4.5483 to 4.7179) | model bench, loop model fitted at the point, ff wire 1 | met on the schematic, 6 points |
| peaking | at most 1.5 dB | 1.1017 dB (0.61414 to 1.1017) | model bench, loop model fitted at the point, ff wire 2 | met on the schematic, 6 points |
| spread_n10 | at least -5000, at most -4700 ppm | -4852.2 ppm (-4852.2 to -4851.4) | model bench, loop model fitted at the point, ss wire 1 | met on the schematic, 6 points |
| spread_n20 | at least -5000, at most -4700 ppm | -4817.3 ppm (-4818.7 to -4817.3) | model bench, loop model fitted at the point, ff wire 2 | met on the schematic, 6 points |
| modulation_n10 | at least 30, at most 33 kHz | 31.502 kHz | model bench, loop model fitted at the point, tt wire 1 | met on the schematic, 6 points |
| modulation_n20 | at least 30, at most 33 kHz | 31.502 kHz | model bench, loop model fitted at the point, tt wire 1 | met on the schematic, 6 points |
| profile_shape | at most 10 % of depth | 0.7325 % of depth (0.70743 to 0.7325) | model bench, loop model fitted at the point, ff wire 1 | met on the schematic, 6 points |
| lock_window | at least 0 mV | 82.768 mV (82.768 to 130.02) | model bench, loop model fitted at the point, ss wire 1 | met on the schematic, 6 points |
| lock_time | at most 20 us | 12.278 us | model bench, loop model fitted at the point, tt wire 1 | met on the schematic, 6 points |
| mux_jumps | at most 0 jumps | 0 jumps | mux bench, tt wire 1 | met on the schematic, 6 points |
| jitter | at most 4 ps rms | 3.5881 ps rms (2.4342 to 3.5881) | noise bench, an estimate, ss 125 C wire 1 | met on the schematic, 12 points |
| phase_step | at most 3 ps | 2.2515 ps (1.9985 to 2.2515) | steps bench, 20 mismatch seeds, ff wire 1 | met on the schematic, 6 points |
| range_low | at most 2.4875 GHz | 2.2043 GHz (1.1366 to 2.2043) | ring bench, ff 125 C wire 1 | met on the schematic, 12 points |
| range_high | at least 5 GHz | 5.5656 GHz (5.5656 to 7.8496) | ring bench, ss 125 C wire 2 | met on the schematic, 12 points |
| band_overlap | at least 0.1 of span | 0.60627 of span (0.60627 to 0.74051) | ring bench, ss 125 C wire 2 | met on the schematic, 12 points |
| startup | at least 1 | 1 | startup bench, tt wire 1 | met on the schematic, 6 points |
| startup_tt | at least 1 | 1 | startup bench, tt wire 1 | met on the schematic, 2 points |
| divider_margin | at least 1 ratio | 1.4226 ratio | div bench, tt wire 1 | met on the schematic, 6 points |
| ref_spur | at most -35 dBc | -88.122 dBc (-113.85 to -88.122) | spur bench, ff -40 C wire 1 | met on the schematic, 12 points |
| emi_reduction | at least 12 dB | 13.568 dB | model bench, loop model fitted at the point, tt wire 1 | met on the schematic (stretch), 6 points |
| c2c_jitter | at most 5 ps | 0.021886 ps (0.010884 to 0.021886) | model bench, loop model fitted at the point, ff wire 2 | met on the schematic (stretch), 6 points |
| cal_reach_low (project) | at most 2.475 GHz | 2.3139 GHz (1.1744 to 2.3139) | ring bench, ff 125 C wire 1 | met on the schematic, 12 points |
| cal_reach_high (project) | at least 5.05 GHz | 5.429 GHz (5.429 to 7.6038) | ring bench, ss 125 C wire 2 | met on the schematic, 12 points |
| cal_code_min (project) | at least 14 code | 24 code (24 to 26) | model bench, loop model fitted at the point, ff wire 1 | met on the schematic, 6 points |
| cal_code_max (project) | at most 56 code | 34 code (32 to 34) | model bench, loop model fitted at the point, tt wire 1 | met on the schematic, 6 points |
| bank_step (project) | at most 0.6 of tap span | 0.55865 of tap span (0.40671 to 0.55865) | ring bench, ss 125 C wire 2 | met on the schematic, 12 points |
| ring_gain_low (project) | at least 0.55 1/V | 0.57562 1/V (0.57562 to 0.73402) | ring bench, ff 125 C wire 1 | met on the schematic, 12 points |
| ring_gain_high (project) | at most 0.8 1/V | 0.88706 1/V (0.66417 to 0.88706) | ring bench, ss -40 C wire 2 | missed on the schematic, 12 points, open (project row, three attempts) |
| bandwidth_min_temp (project) | at least 3 MHz | 2.9017 MHz (2.9017 to 4.2225) | ring bench, tt -40 C wire 1 | missed on the schematic, 12 points, open (project row, three attempts) |
| bandwidth_max_temp (project) | at most 6 MHz | 5.0121 MHz (4.5205 to 5.0121) | ring bench, ff 125 C wire 2 | met on the schematic, 12 points |
| peaking_temp (project) | at most 1.5 dB | 1.0928 dB (0.64343 to 1.0928) | ring bench, ff -40 C wire 2 | met on the schematic, 12 points |
| cal_code_min_temp (project) | at least 14 code | 24 code (24 to 29) | ring bench, tt -40 C wire 1 | met on the schematic, 12 points |
| cal_code_max_temp (project) | at most 56 code | 37 code (32 to 37) | ring bench, ff 125 C wire 1 | met on the schematic, 12 points |
| pump_dummy_track (project) | at most 10 mV | 5.3847 mV (2.1201 to 5.3847) | pump bench, ss wire 1 | met on the schematic, 6 points |
| pump_mismatch (project) | at most 3 % | 1.5082 % (0.61627 to 1.5082) | pump bench, ss wire 1 | met on the schematic, 6 points |
| pump_reset_min (project) | at least 60 ps | 65.293 ps (65.293 to 127.38) | pump bench, ff wire 1 | met on the schematic, 6 points |
| pump_reset_max (project) | at most 100 ps | 134.01 ps (68.442 to 134.01) | pump bench, ss wire 2 | missed on the schematic, 6 points, open (reset_ps_max 134.0 ps at ss wire 2 against 100 ps (pump bench by hand, and the same in the sign-off run of b49bdfa)) |
| pump_reset_cover (project) | at least 0 ps | 23.749 ps (23.749 to 60.906) | pump bench, ff wire 2 | met on the schematic, 6 points |
| pump_updn_skew (project) | at most 2 ps | 2.0835 ps (1.3195 to 2.0835) | pump bench, ss wire 1 | missed on the schematic, 6 points, open (updn_skew_ps 2.08 ps at ss wire 1 and 1.32 to 2.08 ps over the six points against 2 ps (pump bench by hand, and the same in the sign-off run of b49bdfa)) |
| pump_complement_skew (project) | at most 2 ps | 4.0217 ps (1.5814 to 4.0217) | pump bench, ss wire 2 | missed on the schematic, 6 points, open (complement_skew_ps 4.02 ps at ss wire 2 and 1.58 to 4.02 ps over the six points against 2 ps (pump bench by hand, and the same in the sign-off run of b49bdfa)) |
| pump_dead_zone (project) | at least 1 | 1 | pump bench, tt wire 1 | met on the schematic, 6 points |
| pump_sign (project) | at least 1 | 1 | pump bench, tt wire 1 | met on the schematic, 6 points |
| pump_force_settle (project) | at most 100 ns | 38.385 ns (14.585 to 38.385) | pump_force bench, ss wire 1 | met on the schematic, 6 points |

<!-- end of results table -->

## Getting started

On a fresh machine of this project's kind two commands do all the set-up and runs:

```
make lock      # builds everything, then the model bench at tt, wire 1, whose settling run writes doc/plots/lock_tt.png
make test      # builds everything and passes the tests
```

The sign-off is the machine's `signoff` command, which this project needs but does not contain:

```
signoff run signoff/spreadclock.toml
```

Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of open items, `signoff/pending`, which CI prints. `.ci/run` installs the Python packages of
`requirements.txt`, builds, runs `make test`, then the whole sign-off. After a sign-off run, `make results` copies its
table into `doc/results/` and rewrites the results tables of this README and the datasheet with `doc/results.py`.

The sign-off also plants four deliberate slips, each a patch in `tests/faults/` applied to a copy, and expects a row
to fail: the mux's slices 1 to 19 preset by rst like slice 0 (row startup_tt, the start-up bench at tt alone), the
sequencer's calibration taps swapped (row logic_bench), the loop filter's two capacitor values swapped (row lock_tt,
model bench) and the flow's bound from clk_fb to ptr written in ns in an SDC that is in ps (row flow_setup, flow
bench).

Tools used where the machine has them: ngspice 45 with OSDI, xschem, OpenVAF, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, and Python 3 with NumPy,
SciPy, Matplotlib, docutils and pytest. The Python packages python-control and cocotb come from
`requirements.txt`.

## Blocks

The leaf cells are xschem schematics in `xschem/`, with the reason for each size beside the device. The levels above
them (`spice/ring.sp`, `spice/phases.sp`, `spice/ctrl.sp`, `spice/pll.sp`) are hand-written SPICE. The logic is
synthesisable SystemVerilog in `rtl/`, which runs inside ngspice through d_cosim and Icarus, and in Icarus under
cocotb around the loop model, a Python package in `loopmodel/` built on python-control. The behavioural oscillator
for the settling run is Verilog-A in `veriloga/`, compiled with OpenVAF.

| Block | Kind | Ports |
|---|---|---|
| pfd | xschem | ref fb up upb dn dnb vdd vss |
| cp | xschem | up upb dn dnb vctrl vzero iref icp5..icp0 en force_lo force_mid force_hi vref_lo vref_mid vref_hi vdd vss |
| lf | xschem | vctrl vzero vss |
| bias | xschem | vdd vss en fast vctrl iref vbn vref_lo vref_mid vref_hi |
| ring_rails | xschem | vbn vps vns vdd vss |
| ring_stage | xschem | inp inn outp outn seg14..seg0 vps vns vdd vss |
| ring | SPICE: the rails and five stages | vbn seg14..seg0 ph0..ph9 vdd vss |
| interp | xschem | a b out vdd vss |
| interp_even | xschem | a b out vdd vss |
| phases | SPICE | ph0..ph9 p0..p19 vdd vss |
| mux_slice | xschem | p high_b low_b preset clear strobe strobe_b gated_b vdd vss |
| mux_control | xschem | ptr4..ptr0 load rst clk_div clk_div_b high_b0..high_b4 low_b0..low_b3 strobe strobe_b vdd vss |
| mux_tree | xschem | gated_b0..gated_b19 clk_div_b clk_div vdd vss |
| mux | SPICE: twenty slices, the control cell and the tree | p0..p19 ptr4..ptr0 load rst clk_div vdd vss |
| div | xschem | clk n4..n0 rst fb load vdd vss |
| ctrl | SPICE around d_cosim: ctrl_logic is the logic with its bridges, ctrl drives its outputs through kit buffers | clk_ref clk_fb rst_n ptr4..ptr0 n4..n0 seg14..seg0 icp5..icp0 spread_en connect vdd vss |
| pll | SPICE | ref fb rst_n rst en fast pump_en force_lo force_mid force_hi spread_en connect vctrl ph0..ph9 clk_div vdd vdd_logic vss |

Buses are written as flat SPICE names, most significant bit first. Resistors and capacitors are ideal, written
`{value*rscale}` and `{value*cscale}`, and every local net carries `{0.15f*wire}`.

## Benches

Benches are modes of `bench/blocks.py` (ring, mux, div, startup, noise, steps, spur, pump, pump_force) and `bench/loop.py` (model, loop),
`bench/logic.py` and `bench/flow.py`. Each includes the corner header and the leaf netlist that signoff writes, prints its figures as
`name = value` with its own CPU time (`cpu_s`), and exits non-zero when a simulation fails. By hand, a bench runs at
one point with `python3 bench/blocks.py ring --corner tt --temp 25 --wire 1` and works in `build/bench/`.
`make ring-convergence` runs the ring bench's deck at band 0 and 15 and the window's ends with maximum time steps of
0.5 to 3 ps at tt and ff, `make ring-crossings` runs the ring bench with the bank capacitors scaled against the
devices (ff with cscale 1.15, ss with cscale 0.85) at both temperature ends, `make steps-sensitivity` gives the
steps bench's one-device table and seed-free steps at tt, and `make steps-edges` the seed-free even/odd error with the
interpolators' input edges 0.7 and 1.3 times the taps', all outside CI. `python3 bench/blocks.py steps_free` runs the
steps bench's seed-free run alone. What several benches share lives in modules below
them, and no bench imports another: the block measurements (pump current and taps, detector reset pulse, forced
settling, filter values, the ring's tuning transient over bands and the lock point at a target frequency) in
`bench/characterise.py`, the corner header, leaf netlists, kit-cell extraction and run folders in `bench/common.py`,
the cocotb harness in `bench/cosim.py`, and the steps bench's mismatch draws in `bench/mismatch.py`. The model bench's
settling run and cold start are `bench/model_settling.py` and `bench/model_cases.py`. `make plots` redraws the
datasheet's plots at tt.

| Bench | What it runs | Figures |
|---|---|---|
| ring | bias, ring and its real tap loads (interpolators and mux inputs), 16 bands at the control window's ends and at the calibration taps, then the pump at the point and the loop model on that tuning after the RTL's calibration over every band and N | f_low_ghz f_high_ghz overlap_min cal_low_ghz cal_high_ghz gain_min gain_max count_diff_min step_span_ratio bw_min_mhz bw_max_mhz peaking_db icp_min icp_max |
| mux | mux and divider driven by twenty phases through plain-device inverters from a supply ramped up under reset: the netlist check that a rotation by one phase maps the mux onto itself, then each jump size -1 to +3 once in one chain at 5.0 and 2.5 GHz and the decoder case at N = 12, the pointer 1.0 ns after fb, every source smooth and the step limit a whole fraction of T/20 (3.33 ps at 5.0 GHz, 5 ps at 2.5 GHz) (`make mux-full`: every jump from every phase with the arrival swept, in 21 decks four at a time) | bad_jumps, register_ps, enable_ps, enable_slack_ps, rotation_ok, step_ps_* |
| div | divider alone at rising clock rates against the loaded ring's top frequency | margin |
| startup | bias, ring, phases, mux and divider from power-up with no initial condition on any flop | fb_ok |
| noise | the loaded ring at the band and control voltage of 5.0 GHz, charge kicks in one transient for the impulse sensitivity (20 of 0.1 fC on ph0, each read two cycles after it, then 12 slots of 1 fC that kick both rails, vps and vns, at once with orthogonal sign codes, each read six cycles after it, each rail's ISF fitted to its mean and first harmonic through its code, vps's weighted as nil at the fit's floor and its share bounded apart), .noise of the ring held at 16 points of its cycle with ph0 and both rails held (into each holder and into each pair's difference, 1 kHz to 1 GHz for flicker and the white floor and the ring's frequency f0 to 4 f0 for the white noise at the ISF's harmonics), each device weighted over the three nodes at once, the bias cell referred to vctrl through vbn alone, and the pump and the detector's output stages in the reset pulse, integrated over 10 kHz to 100 MHz through the calibrated loop model (`loopmodel/noise.py`); an estimate, since ngspice has no periodic noise analysis. The flops' edge timing noise, the reset path, the reference and the divider are left out | jitter_ps, ring figure of merit, jitter by source (ring stages, rails cell, bias chain, pump, detector, R1), the five largest rails terms and eight largest bias terms, phase noise of ring, rails and bias at 1 and 10 MHz, ring power, the rails' ISF with vps's bound and the jitter with vps at that bound, the ring current's gain from vbn, white term by harmonic (white_h0 to white_h4, white_above_h4) and against the 1 GHz floor |
| steps | bias, ring, the twenty interpolators and the mux's input load at the band and control voltage of 5.0 GHz, 1 ps steps: the seed-free run, then 20 seeds of delvtrand at 15 mV a finger (15 mV / sqrt(m) on an instance of m fingers) on every transistor, each retuned to 5.0 GHz from the seed-free state; the twenty rising steps in index order, signed. step_err_ps prints only when every seed gives its twenty steps | step_err_ps, systematic_err_ps, even_odd_err_ps, passing_err_ps, random_sigma_ps, seeds_failed |
| spur | detector, pump, filter and bias at the lock point of 5.0 GHz with the calibrated code, ref and fb through plain-device drivers at the offset where the pump's net charge a cycle is zero (leakage included, with one more step on the free filter's own charge where it is over 0.1 ps of pump current), vctrl's 250 MHz component on the free filter with the ring's gain measured at the point, at -40 and 125 C | ref_spur_dbc, ripple, static offset, kvco |
| pump | detector, pump, filter and bias, ref and fb through plain-device drivers: UP alone and DN alone held by single edges while vctrl and the zero node step over the window, one run at code 14 and one at 56, then fb swept from 20 ps early to 20 ps late at code 32 | dummy_track_mv mismatch_pct unit_ua switch_on_ps reset_ps reset_ps_max reset_cover_ps updn_skew_ps complement_skew_ps dead_zone_ok sign_ok |
| pump_force | the pump's taps with nothing forced, then each force gate from the far end of the window on the free filter, a bench of its own so that a failed forced-level run leaves the pump's other rows standing | force_settle_ns |
| model | block measurements at the point, the loop model after the RTL's band search and calibration over every band and N, the RTL's profile and modulator through the model, cold start of the RTL under cocotb at N = 10 and 20, and the settling run on the calibrated codes: the Verilog-A ring fitted at the point, an XSPICE divider and the controller through d_cosim in its closed-loop test mode, around the transistor pfd, cp, lf and bias, 160 ns from 25 ps behind lock | locked lock_us bw_min_mhz bw_max_mhz peaking_db icp_min icp_max spread_* mod_* triangle_err_pct window_margin_mv emi_db c2c_ps |
| loop | the model bench's block fits run again (pump, detector reset, ring survey, filter), the band and pump code from the controller's search and calibration on them, then the whole transistor loop with the controller through d_cosim and the modulator fixed at the peak of N = 20 (0 to +3 jumps): one probe at the model's lock voltage, a lock run whose hold opens after the divider's first whole period so that the loop runs free for ten reference cycles before its state is saved, and ten reference cycles run twice from that state, 20 ps before and after lock, each judged alone for count and sign; the model from its own lock voltage with the same two starts and jumps, compared on half the difference of the runs by the fitted per-cycle loop gain and by the error sequence | count_err sign_ok power_mw model_err_pct model_gain_err_pct static_offset_ps |
| logic | the controller's RTL in Icarus under cocotb around the time-domain loop model (eleven self-checking cases, the last every band override read on the segment lines), then the Icarus reset test | failures unknown_outputs |
| flow | the controller through the stock OpenROAD flow on asap7 low-threshold cells (`flow/`, `make flow`), then one timing session a corner, slow and fast, on the routed design with its parasitics and 5 % derates; `make flow-plot` draws `doc/plots/ctrl_layout.png`. The flow's `make lvs` fails as installed, so the logic has no LVS | route_violations setup_slack_ns hold_slack_ns |

The design's history of failures and their fixes is in `doc/design_notes.rst`, and the review findings with the test
that covers each are in `doc/design_review.rst`. The datasheet is `doc/datasheet.rst`.

## CPU time

Each bench prints its own CPU time (`cpu_s`). In the sign-off run of commit a107e2b on a clean clone, with up to eight
runs at once on the machine's eight cores, a point took (CPU minutes, budget of the architecture's Verification table
in brackets): loop 51.8 to 64.0 (20), steps 17.1 to 23.6 (6), mux 5.9 to 8.3 (6), noise 7.4 to 8.4 at twelve points
(3.5), model 5.6 to 7.3 (5), ring 6.0 to 6.6 at twelve points (5), startup 3.0 to 3.6 (3), spur 2.4 to 4.3 at twelve
points (2.5), pump 1.8 to 2.2 (1), pump_force 1.0 to 1.4, div 1.4 to 1.9 (1.5), logic 0.7 (1) and flow 14.9 at its
one point (15). The rows took 6,225 s and the four faults 427 s. The loop bench is the longest: its lock run with ten
free cycles and its two runs of ten cycles are about 125 ns of the whole transistor loop at 3 ps steps (design notes,
Loop bench CPU with the free cycles). The same benches have run 2.6 times slower on one machine than on
another, so CPU times from different runs compare only roughly.
